`timescale 1ns/1ps

// Self-checking testbench of hg_cal against a behavioural amplifier, both trim DACs and the latch.

module hg_cal_tb;

    // trim DACs at typical: the output DAC's step, and the input DAC's at the 10 dB code
    localparam real OUTPUT_STEP_MV = 1.41;
    localparam real INPUT_STEP_MV = 1.48;

    // latch: offset near its 0.91 mV sigma, decision noise at ss_hot (latch and amplifier, from .noise), decision time at the slow corner
    localparam real LATCH_OFFSET_MV = 0.9;
    localparam int  NOISE_UV = 506;
    localparam real DECISION_NS = 4.0;

    // A search's code is accepted if it is the ideal one for any input within this band of its own.
    localparam real TOLERANCE_MV = LATCH_OFFSET_MV + 4.0 * NOISE_UV / 1000.0;

    // Until this long after ocal falls, the latch still sees the null state.
    localparam real OCAL_SETTLE_NS = 60.0;

    localparam real PERIOD_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam int  OUTPUT_CYCLES = 15;
    localparam int  INPUT_CYCLES = 15;
    localparam int  SYNC_CYCLES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic       cal;
    logic       ocal;
    logic [5:0] trim;
    logic [5:0] itrim;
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

    // amplifier and DACs
    real part_a_mv = 0.0;
    real part_b_mv = 0.0;

    // live fingers of each gain code over those of the 10 dB code
    real gain_share [6] = '{46.0 / 146.0, 58.0 / 146.0, 73.0 / 146.0, 92.0 / 146.0, 116.0 / 146.0, 1.0};

    // A trim bit at 1 lowers outp - outn. The output half cell sits on outn while ocal is high
    // and the input half cell sits on dp until done rises.
    function automatic real output_part_mv(input logic [5:0] code, input logic half_on_outn);
        return part_b_mv - OUTPUT_STEP_MV * (real'(code) - 31.5)
               + (half_on_outn ? OUTPUT_STEP_MV / 4 : -OUTPUT_STEP_MV / 4);
    endfunction

    function automatic real input_part_mv(input logic [5:0] code, input logic half_on_dn);
        return part_a_mv - INPUT_STEP_MV * (real'(code) - 31.5)
               + (half_on_dn ? -INPUT_STEP_MV / 4 : INPUT_STEP_MV / 4);
    endfunction

    // differential output from the pins as they stand; gain code k applies once cal is low
    function automatic real output_mv(input int k);
        if (ocal === 1'b1)
            return output_part_mv(trim, 1'b1);
        if (cal === 1'b1)
            return input_part_mv(itrim, done) + output_part_mv(trim, 1'b0);
        return gain_share[k] * input_part_mv(itrim, done) + output_part_mv(trim, 1'b0);
    endfunction

    // ideal codes, the ones that leave the smallest residual once both half cells have moved
    function automatic int clip_code(input real value);
        int code;
        code = $rtoi($floor(value + 0.5));
        if (code < 0)
            return 0;
        if (code > 63)
            return 63;
        return code;
    endfunction

    function automatic int ideal_code(input real seen_mv, input real step_mv);
        return clip_code(seen_mv / step_mv + 31.25);
    endfunction

    function automatic real residual_mv(input real seen_mv, input real step_mv, input int code);
        return seen_mv - step_mv * (real'(code) - 31.25);
    endfunction

    // what the input search sees at 10 dB besides part A: the output part as trimmed
    function automatic real output_left_mv(input logic [5:0] code);
        return residual_mv(part_b_mv, OUTPUT_STEP_MV, code);
    endfunction

    // latch
    integer  seed = 20250;
    real     decision_ns = DECISION_NS;
    bit      windowed = 1'b0;
    real     window_ns = 15.0;
    integer  decisions = 0;
    realtime ocal_fall = -1.0e6;
    integer  stale_decisions = 0;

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

    // The latch runs on clk gated by cal, so cal sampled at the edge is its clock enable. The pins
    // are read before the controller's update at the same edge, as the output has settled on them.
    // The array's gate nets all move when ocal falls, so for a while the latch sees the null state.
    always @(posedge clk) begin
        if (cal === 1'b1) begin
            real sensed;
            if (ocal !== 1'b1 && $realtime - ocal_fall < OCAL_SETTLE_NS) begin
                sensed = output_part_mv(trim, 1'b1);
                stale_decisions++;
            end else
                sensed = output_mv(5);
            sensed += $dist_normal(seed, 0, NOISE_UV) / 1000.0;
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
    realtime ocal_rise = 0;
    realtime done_rise = 0;
    integer  cal_rises = 0;
    integer  ocal_rises = 0;
    integer  done_while_cal = 0;
    integer  ocal_without_cal = 0;
    integer  idle_changes = 0;
    integer  itrim_early = 0;
    integer  trim_late = 0;
    logic [5:0] last_trim = 6'b100000;
    logic [5:0] last_itrim = 6'b100000;
    logic       last_cal = 1'b0;
    logic       last_ocal = 1'b0;
    logic       last_rst_n = 1'b1;

    always @(posedge en) en_rise = $realtime;

    always @(posedge cal) begin
        cal_rise = $realtime;
        cal_rises++;
    end

    always @(posedge ocal) begin
        ocal_rise = $realtime;
        ocal_rises++;
    end

    always @(negedge cal) cal_fall = $realtime;
    always @(negedge ocal) ocal_fall = $realtime;
    always @(posedge done) done_rise = $realtime;

    // Mid-cycle, a word may differ from the last sample only across a cycle of its own search:
    // trim with ocal high, itrim with cal high and ocal low.
    always @(negedge clk) begin
        if (cal === 1'b1 && done === 1'b1)
            done_while_cal++;
        if (ocal === 1'b1 && cal !== 1'b1)
            ocal_without_cal++;
        if (rst_n === 1'b1 && last_rst_n === 1'b1) begin
            if ((trim !== last_trim || itrim !== last_itrim) && cal !== 1'b1 && last_cal !== 1'b1)
                idle_changes++;
            if (itrim !== last_itrim && ocal === 1'b1 && last_ocal === 1'b1)
                itrim_early++;
            if (trim !== last_trim && ocal !== 1'b1 && last_ocal !== 1'b1)
                trim_late++;
        end
        last_trim = trim;
        last_itrim = itrim;
        last_cal = cal;
        last_ocal = ocal;
        last_rst_n = rst_n;
    end

    // sequences
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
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

    task automatic set_parts(input real part_a, input real part_b);
        part_a_mv = part_a;
        part_b_mv = part_b;
    endtask

    // final codes against the ideal ones, and the residual at every gain code
    task automatic check_codes(input string label);
        int   ideal;
        int   low;
        int   high;
        int   input_ideal;
        int   input_low;
        int   input_high;
        real  seen;
        real  output_bound;
        real  input_bound;
        real  worst;
        real  limit;
        int   worst_code;
        string note;

        ideal = ideal_code(part_b_mv, OUTPUT_STEP_MV);
        low = ideal_code(part_b_mv - TOLERANCE_MV, OUTPUT_STEP_MV);
        high = ideal_code(part_b_mv + TOLERANCE_MV, OUTPUT_STEP_MV);
        note = (ideal == 0 || ideal == 63) ? ", pinned" : "";
        check(!$isunknown(trim) && trim >= low && trim <= high,
              $sformatf("%s: A %.2f mV, B %.2f mV, trim %0d, ideal %0d (accepted %0d to %0d)%s",
                        label, part_a_mv, part_b_mv, trim, ideal, low, high, note));

        // The input search takes in whatever the output search left, so its code is judged
        // against the output code reached.
        seen = part_a_mv + output_left_mv(trim);
        input_ideal = ideal_code(seen, INPUT_STEP_MV);
        input_low = ideal_code(seen - TOLERANCE_MV, INPUT_STEP_MV);
        input_high = ideal_code(seen + TOLERANCE_MV, INPUT_STEP_MV);
        note = (input_ideal == 0 || input_ideal == 63) ? ", pinned" : "";
        check(!$isunknown(itrim) && itrim >= input_low && itrim <= input_high,
              $sformatf("%s: A %.2f mV, B %.2f mV, itrim %0d, ideal %0d after trim %0d (accepted %0d to %0d)%s",
                        label, part_a_mv, part_b_mv, itrim, input_ideal, trim, input_low, input_high,
                        note));

        // v_k = f_k * (10 dB residual) + (1 - f_k) * (output residual), and each residual is
        // bounded by its ideal one, at least half a step, plus the tolerance.
        output_bound = residual_mv(part_b_mv, OUTPUT_STEP_MV, ideal);
        output_bound = (output_bound < 0 ? -output_bound : output_bound);
        output_bound = (output_bound > OUTPUT_STEP_MV / 2 ? output_bound : OUTPUT_STEP_MV / 2)
                       + TOLERANCE_MV;
        input_bound = residual_mv(seen, INPUT_STEP_MV, input_ideal);
        input_bound = (input_bound < 0 ? -input_bound : input_bound);
        input_bound = (input_bound > INPUT_STEP_MV / 2 ? input_bound : INPUT_STEP_MV / 2)
                      + TOLERANCE_MV;
        worst = -1.0;
        limit = 0.0;
        worst_code = 0;
        for (int k = 0; k < 6; k++) begin
            real v;
            real bound;
            v = output_mv(k);
            v = (v < 0 ? -v : v);
            bound = gain_share[k] * input_bound + (1.0 - gain_share[k]) * output_bound;
            if (v > worst) begin
                worst = v;
                worst_code = k;
            end
            if (bound > limit)
                limit = bound;
        end
        check(done === 1'b1 && cal === 1'b0 && ocal === 1'b0 && worst <= limit,
              $sformatf("%s: A %.2f mV, B %.2f mV, largest |v| %.2f mV at code %0d (limit %.2f mV)",
                        label, part_a_mv, part_b_mv, worst, worst_code, limit));
    endtask

    // the sequence of one calibration, from the monitor
    task automatic check_sequence(input bit finished, input string label);
        real ocal_cycles;
        real input_cycles;
        ocal_cycles = (ocal_fall - ocal_rise) / PERIOD_NS;
        input_cycles = (cal_fall - ocal_fall) / PERIOD_NS;
        check(finished && cal_rises == 1 && ocal_rises == 1 && ocal_rise == cal_rise
              && cal === 1'b0 && ocal === 1'b0 && cal_fall == done_rise
              && cal_rise - en_rise <= SYNC_CYCLES * PERIOD_NS
              && ocal_cycles == OUTPUT_CYCLES && input_cycles == INPUT_CYCLES,
              $sformatf("%s: cal from %0.1f ns after en, ocal high %0.1f cycles, then %0.1f cycles to done",
                        label, cal_rise - en_rise, ocal_cycles, input_cycles));
    endtask

    task automatic check_words(input int changes, input int overlap, input int early, input int late,
                               input int unbounded, input string label);
        check(idle_changes == changes && done_while_cal == overlap && itrim_early == early
              && trim_late == late && ocal_without_cal == unbounded,
              $sformatf("%s: itrim moves only after ocal falls, trim only before, neither outside cal, done low with cal high, ocal only with cal (%0d, %0d, %0d, %0d, %0d)",
                        label, itrim_early - early, trim_late - late, idle_changes - changes,
                        done_while_cal - overlap, ocal_without_cal - unbounded));
    endtask

    // one calibration from a rising edge of en, with its timing and codes checked
    task automatic calibrate(input real part_a, input real part_b, input string label);
        bit finished;
        int changes;
        int overlap;
        int early;
        int late;
        int unbounded;
        set_parts(part_a, part_b);
        cal_rises = 0;
        ocal_rises = 0;
        changes = idle_changes;
        overlap = done_while_cal;
        early = itrim_early;
        late = trim_late;
        unbounded = ocal_without_cal;
        raise_en();
        wait_done(finished);
        check(finished && done_rise - en_rise <= DONE_LIMIT_NS,
              $sformatf("%s: done %0.1f ns after en (limit %0.0f ns)", label,
                        finished ? done_rise - en_rise : -1.0, DONE_LIMIT_NS));
        check_sequence(finished, label);
        check_codes(label);
        wait_cycles(2);
        en = 1'b0;
        wait_cycles(4);
        check_words(changes, overlap, early, late, unbounded, label);
    endtask

    // en falls a number of cycles after it rose, and the calibration must still finish
    task automatic en_falls_in_search(input real part_a, input real part_b, input int cycles,
                                      input string label);
        bit finished;
        set_parts(part_a, part_b);
        cal_rises = 0;
        ocal_rises = 0;
        raise_en();
        wait_cycles(cycles);
        en = 1'b0;
        wait_done(finished);
        check(finished, {label, ": the search still ends with done"});
        check_sequence(finished, label);
        check_codes(label);
        wait_cycles(4);
    endtask

    // rst_n asserted some cycles into a search, held three cycles and released
    task automatic reset_during_search(input real part_a, input real part_b, input int cycles,
                                       input bit keep_en, input string label);
        raise_en();
        wait_cycles(cycles);
        en = keep_en;
        #2.9 rst_n = 1'b0;
        #0.5;
        check(cal === 1'b0 && ocal === 1'b0 && done === 1'b0 && trim === 6'b100000
              && itrim === 6'b100000,
              $sformatf("%s: cal %b, ocal %b, done %b, trim %b, itrim %b", label, cal, ocal, done,
                        trim, itrim));
        set_parts(part_a, part_b);
        wait_cycles(3);
        #4.3 rst_n = 1'b1;
        cal_rises = 0;
        ocal_rises = 0;
    endtask

    // a grid over both parts: the range ends, beyond them, both signs and each sign against the other
    real grid_a [11] = '{-75.2, -46.3, -28.6, -11.9, -2.4, 0.0, 3.1, 13.7, 29.5, 46.9, 74.4};
    real grid_b [11] = '{-73.7, -44.1, -27.3, -9.8, -1.6, 0.0, 2.2, 10.6, 31.4, 44.7, 71.9};

    initial begin
        real value;
        bit finished;
        logic [5:0] held;
        logic [5:0] input_held;

        // power-up reset
        #1 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        check(cal === 1'b0 && ocal === 1'b0 && done === 1'b0 && trim === 6'b100000
              && itrim === 6'b100000,
              $sformatf("reset: cal %b, ocal %b, done %b, trim %b, itrim %b", cal, ocal, done, trim,
                        itrim));
        wait_cycles(4);

        foreach (grid_a[i])
            foreach (grid_b[j])
                calibrate(grid_a[i], grid_b[j], "grid");

        // each part across its whole range and beyond, with the other part of either sign
        for (value = -70.3; value <= 70.0; value += 1.1)
            calibrate(-6.6, value, "B sweep");
        for (value = -70.3; value <= 70.0; value += 1.1)
            calibrate(value, 4.4, "A sweep");

        calibrate(-250.0, 0.0, "far");
        calibrate(250.0, 0.0, "far");
        calibrate(0.0, -250.0, "far");
        calibrate(0.0, 250.0, "far");
        calibrate(250.0, -250.0, "far");
        calibrate(-250.0, 250.0, "far");
        calibrate(0.0, 0.0, "no offset");

        // both words and done hold after en falls
        calibrate(-9.2, 12.6, "hold");
        held = trim;
        input_held = itrim;
        set_parts(35.0, -33.0);
        repeat (50) begin
            @(negedge clk);
            cmp = !cmp;
        end
        check(trim === held && itrim === input_held && done === 1'b1 && cal === 1'b0
              && ocal === 1'b0,
              $sformatf("hold: 50 cycles after en falls, trim %0d (was %0d), itrim %0d (was %0d), done %b, cal %b, ocal %b",
                        trim, held, itrim, input_held, done, cal, ocal));

        // a new rising edge of en searches again from 100000
        cal_rises = 0;
        ocal_rises = 0;
        raise_en();
        wait_cycles(SYNC_CYCLES + 1);
        check(done === 1'b0 && cal === 1'b1 && ocal === 1'b1 && itrim === 6'b100000,
              $sformatf("restart by en: done %b, cal %b, ocal %b, itrim %b while searching", done,
                        cal, ocal, itrim));
        wait_done(finished);
        check(finished, "restart by en: done rises again");
        check_sequence(finished, "restart by en");
        check_codes("restart by en");
        en = 1'b0;
        wait_cycles(4);

        // en falling in mid-search, in either search, leaves the search to finish
        en_falls_in_search(-14.3, 21.7, 8, "en falls in the output search");
        en_falls_in_search(18.8, -7.5, 24, "en falls in the input search");

        // rst_n in mid-search with en held high
        // The synchroniser resets low, so en held high through reset reads as a new edge.
        set_parts(-8.4, 3.0);
        reset_during_search(5.2, 27.3, 9, 1'b1, "reset in the output search, en high");
        wait_done(finished);
        check(finished && cal_rises == 1 && ocal_rises == 1,
              $sformatf("reset in the output search, en high: search restarts after release (%0d cal rise)",
                        cal_rises));
        check_codes("reset in the output search, en high");
        en = 1'b0;
        wait_cycles(4);

        set_parts(22.0, -3.3);
        reset_during_search(-31.9, -12.1, 24, 1'b1, "reset in the input search, en high");
        wait_done(finished);
        check(finished && cal_rises == 1 && ocal_rises == 1,
              $sformatf("reset in the input search, en high: search restarts after release (%0d cal rise)",
                        cal_rises));
        check_codes("reset in the input search, en high");
        en = 1'b0;
        wait_cycles(4);

        // rst_n in mid-search with en low by release
        set_parts(5.5, 5.5);
        reset_during_search(5.5, 5.5, 9, 1'b0, "reset in the output search, en low");
        wait_cycles(40);
        check(cal_rises == 0 && cal === 1'b0 && ocal === 1'b0 && done === 1'b0
              && trim === 6'b100000 && itrim === 6'b100000,
              $sformatf("reset in the output search, en low: idle after release, cal %b, ocal %b, done %b, trim %b, itrim %b",
                        cal, ocal, done, trim, itrim));
        wait_cycles(2);

        reset_during_search(5.5, 5.5, 24, 1'b0, "reset in the input search, en low");
        wait_cycles(40);
        check(cal_rises == 0 && cal === 1'b0 && ocal === 1'b0 && done === 1'b0
              && trim === 6'b100000 && itrim === 6'b100000,
              $sformatf("reset in the input search, en low: idle after release, cal %b, ocal %b, done %b, trim %b, itrim %b",
                        cal, ocal, done, trim, itrim));
        wait_cycles(2);

        // sampling edge: cmp right only from the decision to 15 ns after the latch's edge
        windowed = 1'b1;
        calibrate(-20.3, 17.9, "sampling window 4 to 15 ns");
        calibrate(0.5, 0.5, "sampling window 4 to 15 ns");
        calibrate(17.9, -20.3, "sampling window 4 to 15 ns");
        windowed = 1'b0;

        // a latch that decides just before the falling edge
        decision_ns = 9.0;
        calibrate(-20.3, 17.9, "decision at 9 ns");
        calibrate(0.5, 0.5, "decision at 9 ns");
        calibrate(17.9, -20.3, "decision at 9 ns");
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
