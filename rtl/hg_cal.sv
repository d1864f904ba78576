`timescale 1ns/1ps

// Start-up offset calibration for hammock-gain, in two searches. A rising edge of en raises cal and
// ocal and loads both trim words with 100000. With ocal high the outputs show the output devices'
// offset alone, and trim is searched from the MSB, two cycles a bit after four of settling. Then
// ocal falls, the array settles four cycles at the 10 dB code, itrim is searched the same way, and
// cal falls as done rises.

module hg_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic       ocal,
    output logic [5:0] trim,
    output logic [5:0] itrim,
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

    // searches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 2'd0;
            bit_index <= 3'd5;
            cal       <= 1'b0;
            ocal      <= 1'b0;
            done      <= 1'b0;
            trim      <= 6'b100000;
            itrim     <= 6'b100000;
        end else if (start) begin
            state     <= SETTLE;
            count     <= 2'd2;
            bit_index <= 3'd5;
            cal       <= 1'b1;
            ocal      <= 1'b1;
            done      <= 1'b0;
            trim      <= 6'b100000;
            itrim     <= 6'b100000;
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

                // ocal high selects the output word, low the input word
                DECIDE: begin
                    if (ocal) begin
                        if (!cmp_sampled)
                            trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0)
                            trim[bit_index - 3'd1] <= 1'b1;
                    end else begin
                        if (!cmp_sampled)
                            itrim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0)
                            itrim[bit_index - 3'd1] <= 1'b1;
                    end

                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        state     <= TRIAL;
                    end else if (ocal) begin
                        // Every gate net of the array switches as ocal falls, so the input
                        // search gets the full settle before its MSB is decided.
                        ocal      <= 1'b0;
                        bit_index <= 3'd5;
                        count     <= 2'd2;
                        state     <= SETTLE;
                    end else begin
                        state <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
