`timescale 1ns/1ps

// Reset test of hg_cal: every input unknown, then rst_n asserted with the clock stopped and running.

module hg_cal_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       cmp = 1'bx;
    logic       cal;
    logic       ocal;
    logic [5:0] trim;
    logic [5:0] itrim;
    logic       done;

    hg_cal dut (.*);

    integer failures = 0;

    // Icarus 13 reports a concatenation of known bits as unknown, so each output is tested alone.
    function automatic bit unknown();
        return $isunknown(cal) || $isunknown(ocal) || $isunknown(trim) || $isunknown(itrim)
               || $isunknown(done);
    endfunction

    task automatic check_known(input string label);
        bit ok;
        ok = !unknown();
        if (!ok)
            failures++;
        $display("%s %s: cal %b, ocal %b, trim %b, itrim %b, done %b", ok ? "PASS" : "FAIL", label, cal,
                 ocal, trim, itrim, done);
    endtask

    task automatic run_clock(input int cycles, input string label, input bit checked);
        repeat (cycles) begin
            clk = 1'b1;
            #1 if (checked) check_known({label, ", after a rising edge"});
            #9 clk = 1'b0;
            #1 if (checked) check_known({label, ", after a falling edge"});
            #9;
        end
    endtask

    initial begin
        // rst_n from x to 0 with the clock stopped at x
        #5 rst_n = 1'b0;
        #1 check_known("x to 0, clock stopped at x");
        #50 check_known("x to 0, clock stopped at x, 50 ns on");

        // the clock starts under reset, en and cmp still unknown
        clk = 1'b0;
        run_clock(5, "held in reset, clock running", 1'b1);

        // released for three cycles with en and cmp unknown, then reset while the clock runs
        rst_n = 1'b1;
        run_clock(3, "", 1'b0);
        #3 rst_n = 1'b0;
        #1 check_known("1 to 0, clock running");
        run_clock(5, "held in reset, clock running", 1'b1);

        // the clock stops again, low and then unknown
        #40 check_known("held in reset, clock stopped low");
        clk = 1'bx;
        #40 check_known("held in reset, clock stopped at x");

        $display("reset_failures = %0d", failures);
        $finish(0);
    end

endmodule
