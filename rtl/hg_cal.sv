`timescale 1ns/1ps

// Start-up offset calibration for hammock-gain. A rising edge of en raises cal, loads trim with
// 100000 and waits four cycles for the shorted amplifier to settle. Then each bit from the MSB gets
// two cycles: the trial bit settles for one, the latch decides on the next rising edge, cmp is
// sampled on the falling edge, and the bit is kept if outp is still above outn. After bit 0 cal
// falls and done rises, and trim holds until reset or the next rising edge of en.

module hg_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TRIAL,
        DECIDE
    } state_t;

    state_t     state;
    logic [1:0] count;
    logic [2:0] bit_index;
    logic       en_meta;
    logic       en_sync;
    logic       en_last;
    logic       cmp_sampled;
    logic       start;

    // enable synchroniser and edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    assign start = en_sync && !en_last;

    // The latch decides on the rising edge, so cmp is taken half a cycle later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sampled <= 1'b0;
        else
            cmp_sampled <= cmp;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 2'd0;
            bit_index <= 3'd5;
            cal       <= 1'b0;
            done      <= 1'b0;
            trim      <= 6'b100000;
        end else if (start) begin
            state     <= SETTLE;
            count     <= 2'd2;
            bit_index <= 3'd5;
            cal       <= 1'b1;
            done      <= 1'b0;
            trim      <= 6'b100000;
        end else begin
            case (state)
                // the MSB trial is already set, so its own settling cycle is the last of the four
                SETTLE: begin
                    if (count == 2'd0)
                        state <= TRIAL;
                    else
                        count <= count - 2'd1;
                end

                TRIAL: state <= DECIDE;

                DECIDE: begin
                    if (!cmp_sampled)
                        trim[bit_index] <= 1'b0;

                    if (bit_index == 3'd0) begin
                        state <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                        state     <= TRIAL;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
