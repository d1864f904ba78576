`timescale 1ns/1ps

// Self-checking testbench of hg_cal against a behavioural amplifier, trim DAC and latch.

module hg_cal_tb;

    // trim DAC as built: 44.2 mV half range over 63 codes at typical (trim bench)
    localparam real CODE_MV = 1.40;

    // latch: offset near its 0.91 mV sigma, decision noise at ss_hot (latch and amplifier, from .noise), decision time at the slow corner
    localparam real LATCH_OFFSET_MV = 0.9;
    localparam int  NOISE_UV = 506;
    localparam real DECISION_NS = 4.0;

    // A code is accepted if it is the ideal one for any offset within this band of the amplifier's.
    localparam real TOLERANCE_MV = LATCH_OFFSET_MV + 4.0 * NOISE_UV / 1000.0;

    localparam real PERIOD_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam int  SEARCH_CYCLES = 15;
    localparam int  SYNC_CYCLES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic       cal;
    logic [5:0] trim;
    logic       done;

    hg_cal dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // bookkeeping
    integer failures = 0;
    integer checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok)
            $display("PASS %s", what);
        else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // amplifier and DAC
    real offset_mv = 0.0;

    // A trim bit at 1 steers its cell to outp and lowers outp. The half-unit cell sits on outn
    // until done rises and then moves to outp.
    function automatic real output_mv(input logic [5:0] code, input logic moved);
        return offset_mv - CODE_MV * (real'(code) - 31.5) + (moved ? -CODE_MV / 4 : CODE_MV / 4);
    endfunction

    function automatic int clip_code(input real value);
        int code;
        code = $rtoi($floor(value + 0.5));
        if (code < 0)
            return 0;
        if (code > 63)
            return 63;
        return code;
    endfunction

    // code that leaves the smallest residual once the half-unit cell has moved
    function automatic int ideal_code(input real offset);
        return clip_code(offset / CODE_MV + 31.25);
    endfunction

    // latch
    integer seed = 20250;
    real    decision_ns = DECISION_NS;
    bit     windowed = 1'b0;
    real    window_ns = 15.0;
    integer decisions = 0;

    task automatic respond(input logic decision, input integer number);
        #(decision_ns) cmp = decision;

        // A cmp that is right only up to window_ns after its edge shows the instant at which
        // the controller reads it.
        if (windowed) begin
            #(window_ns - decision_ns);
            if (decisions == number)
                cmp = !decision;
        end
    endtask

    // The latch runs on clk gated by cal, so cal sampled at the edge is its clock enable. trim is
    // read before the controller's update at the same edge, as the output has settled on it.
    always @(posedge clk) begin
        if (cal === 1'b1) begin
            real sensed;
            sensed = output_mv(trim, done) + $dist_normal(seed, 0, NOISE_UV) / 1000.0;
            decisions++;
            fork
                respond(sensed > LATCH_OFFSET_MV, decisions);
            join_none
        end
    end

    // search monitor
    realtime en_rise = 0;
    realtime cal_rise = 0;
    realtime cal_fall = 0;
    realtime done_rise = 0;
    integer  cal_rises = 0;
    integer  done_while_cal = 0;
    integer  idle_changes = 0;
    logic [5:0] last_trim = 6'b100000;
    logic       last_cal = 1'b0;
    logic       last_rst_n = 1'b1;

    always @(posedge en) en_rise = $realtime;

    always @(posedge cal) begin
        cal_rise = $realtime;
        cal_rises++;
    end

    always @(negedge cal) cal_fall = $realtime;
    always @(posedge done) done_rise = $realtime;

    // Mid-cycle, trim may differ from the last sample only across a cycle with cal high.
    always @(negedge clk) begin
        if (cal === 1'b1 && done === 1'b1)
            done_while_cal++;
        if (trim !== last_trim && cal !== 1'b1 && last_cal !== 1'b1
            && rst_n === 1'b1 && last_rst_n === 1'b1)
            idle_changes++;
        last_trim = trim;
        last_cal = cal;
        last_rst_n = rst_n;
    end

    // sequences
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic reset_pulse();
        @(negedge clk);
        #3.1 rst_n = 1'b0;
        wait_cycles(2);
        #4.3 rst_n = 1'b1;
    endtask

    task automatic wait_done(output bit finished);
        finished = 1'b0;
        fork
            begin
                @(posedge done);
                finished = 1'b1;
            end
            #(2 * DONE_LIMIT_NS);
        join_any
        disable fork;
    endtask

    // en rises 7.3 ns after a rising edge, away from every clock edge
    task automatic raise_en();
        @(posedge clk);
        #7.3 en = 1'b1;
    endtask

    task automatic check_code(input string label);
        int low;
        int high;
        int ideal;
        real residual;
        string note;
        ideal = ideal_code(offset_mv);
        low = ideal_code(offset_mv - TOLERANCE_MV);
        high = ideal_code(offset_mv + TOLERANCE_MV);
        residual = output_mv(trim, 1'b1);
        note = (ideal == 0 || ideal == 63) ? ", pinned" : "";
        check(!$isunknown(trim) && trim >= low && trim <= high,
              $sformatf("%s: offset %.2f mV, trim %0d, ideal %0d (accepted %0d to %0d), residual %.2f mV%s",
                        label, offset_mv, trim, ideal, low, high, residual, note));
    endtask

    // one calibration from a rising edge of en, with its timing and code checked
    task automatic calibrate(input real offset, input string label);
        bit finished;
        realtime cycles;
        int changes_before;
        int overlap_before;
        offset_mv = offset;
        cal_rises = 0;
        changes_before = idle_changes;
        overlap_before = done_while_cal;
        raise_en();
        wait_done(finished);
        check(finished && done_rise - en_rise <= DONE_LIMIT_NS,
              $sformatf("%s: done %0.1f ns after en (limit %0.0f ns)", label,
                        finished ? done_rise - en_rise : -1.0, DONE_LIMIT_NS));
        cycles = (cal_fall - cal_rise) / PERIOD_NS;
        check(finished && cal_rises == 1 && cal === 1'b0 && cal_fall == done_rise
              && cal_rise - en_rise <= SYNC_CYCLES * PERIOD_NS
              && cycles == SEARCH_CYCLES && done_while_cal == overlap_before
              && idle_changes == changes_before,
              $sformatf("%s: cal high for %0.1f cycles from %0.1f ns after en, falls with done", label,
                        cycles, cal_rise - en_rise));
        check_code(label);
        wait_cycles(2);
        en = 1'b0;
        wait_cycles(4);
    endtask

    // rst_n asserted nine cycles into a search, held three cycles and released
    task automatic reset_during_search(input real first_offset, input real second_offset,
                                       input bit keep_en);
        string level;
        level = keep_en ? "high" : "low";
        offset_mv = first_offset;
        raise_en();
        wait_cycles(9);
        en = keep_en;
        #2.9 rst_n = 1'b0;
        #0.5;
        check(cal === 1'b0 && done === 1'b0 && trim === 6'b100000,
              $sformatf("reset mid-search, en %s: cal %b, done %b, trim %b", level, cal, done, trim));
        offset_mv = second_offset;
        wait_cycles(3);
        #4.3 rst_n = 1'b1;
        cal_rises = 0;
    endtask

    initial begin
        real offset;
        bit finished;
        logic [5:0] held;

        // power-up reset
        #1 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        check(cal === 1'b0 && done === 1'b0 && trim === 6'b100000,
              $sformatf("reset: cal %b, done %b, trim %b", cal, done, trim));
        wait_cycles(4);

        // whole trim range and beyond it on both sides
        for (offset = -70.3; offset <= 70.0; offset += 1.1)
            calibrate(offset, "sweep");
        calibrate(-250.0, "far below");
        calibrate(250.0, "far above");
        calibrate(0.0, "no offset");

        // trim and done hold after en falls
        calibrate(12.6, "hold");
        held = trim;
        offset_mv = -33.0;
        repeat (50) begin
            @(negedge clk);
            cmp = !cmp;
        end
        check(trim === held && done === 1'b1 && cal === 1'b0,
              $sformatf("hold: 50 cycles after en falls, trim %0d (was %0d), done %b, cal %b",
                        trim, held, done, cal));

        // a new rising edge of en searches again
        raise_en();
        wait_cycles(SYNC_CYCLES + 1);
        check(done === 1'b0 && cal === 1'b1,
              $sformatf("restart by en: done %b and cal %b while searching", done, cal));
        wait_done(finished);
        check(finished, "restart by en: done rises again");
        check_code("restart by en");
        en = 1'b0;
        wait_cycles(4);

        // en falling in mid-search leaves the search to finish
        offset_mv = 21.7;
        raise_en();
        wait_cycles(8);
        en = 1'b0;
        wait_done(finished);
        check(finished, "en falls mid-search: the search still ends with done");
        check_code("en falls mid-search");
        wait_cycles(4);

        // rst_n in mid-search with en held high
        reset_during_search(-8.4, 27.3, 1'b1);

        // The synchroniser resets low, so en held high through reset reads as a new edge.
        wait_done(finished);
        check(finished && cal_rises == 1,
              $sformatf("reset mid-search, en high: search restarts after release (%0d cal rise)",
                        cal_rises));
        check_code("reset mid-search, en high");
        en = 1'b0;
        wait_cycles(4);

        // rst_n in mid-search with en low by release
        reset_during_search(5.5, 5.5, 1'b0);
        wait_cycles(30);
        check(cal_rises == 0 && cal === 1'b0 && done === 1'b0 && trim === 6'b100000,
              $sformatf("reset mid-search, en low: idle after release, cal %b, done %b, trim %b",
                        cal, done, trim));
        wait_cycles(2);

        // sampling edge: cmp right only from the decision to 15 ns after the latch's edge
        windowed = 1'b1;
        calibrate(-20.3, "sampling window 4 to 15 ns");
        calibrate(0.5, "sampling window 4 to 15 ns");
        calibrate(17.9, "sampling window 4 to 15 ns");
        windowed = 1'b0;

        // a latch that decides just before the falling edge
        decision_ns = 9.0;
        calibrate(-20.3, "decision at 9 ns");
        calibrate(0.5, "decision at 9 ns");
        calibrate(17.9, "decision at 9 ns");
        decision_ns = DECISION_NS;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A hang beyond every case's own time-out ends the run without its last line.
    initial begin
        #5ms;
        $display("bench timed out");
        $fatal(1);
    end

endmodule
