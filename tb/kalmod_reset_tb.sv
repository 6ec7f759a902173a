// Reset test of kalmod_logic: every input at 0, 1 and x while rst_n is low, then a whole calibration.
`timescale 1ns / 1ps
module kalmod_reset_tb;

    localparam real TCLK   = 38.462;   // 26 MHz
    localparam real LSB    = 0.7;      // mV a trim code
    localparam int  MAXCYC = 400;      // a calibration takes about 140 cycles

    logic       clk_cal, rst_n, cal_start, comp;
    logic [1:0] pole;
    logic [7:0] trim_i, trim_q;
    logic       selq, swap, strobe, en, cal_meas, cal_done, cal_err;
    logic [2:0] sel;

    kalmod_logic dut (.*);

    // CLOCK
    // It toggles only while clk_run is set, so a case can hold it at 0, 1 or x.
    logic clk_run = 1'b0;
    always #(TCLK / 2) if (clk_run) clk_cal = (clk_cal === 1'b1) ? 1'b0 : 1'b1;

    // COMPARATOR MODEL
    real vpath_i, vpath_q, vcmp;
    function automatic real vout(input real vp, input logic [7:0] code);
        return vp + LSB * (real'(code) - 128.0);
    endfunction
    always @(posedge strobe) begin
        real v;
        v = selq ? vout(vpath_q, trim_q) : vout(vpath_i, trim_i);
        if (swap) v = -v;
        comp <= (v + vcmp > 0.0);
    end

    // CHECKS
    int failures = 0;
    int case_no  = 0;

    task automatic fail(input string msg);
        failures++;
        $display("FAIL reset case %0d at %0.1f ns: %s", case_no, $realtime, msg);
    endtask

    // sel follows pole without a clock, so it is unknown exactly while pole is.
    task automatic check_known(input string phase);
        if ($isunknown({trim_i, trim_q, selq, swap, strobe, en, cal_meas, cal_done, cal_err}))
            fail($sformatf("%s: unknown output (trim_i %b, trim_q %b, selq %b swap %b strobe %b en %b cal_meas %b cal_done %b cal_err %b)",
                           phase, trim_i, trim_q, selq, swap, strobe, en, cal_meas, cal_done, cal_err));
        if (!$isunknown(pole) && $isunknown(sel))
            fail($sformatf("%s: sel %b with pole %b", phase, sel, pole));
    endtask

    task automatic check_reset_state(input string phase);
        if (trim_i !== 8'd128 || trim_q !== 8'd128)
            fail($sformatf("%s: trim codes %0d and %0d, not 128", phase, trim_i, trim_q));
        if (en !== 1'b0 || cal_done !== 1'b0 || cal_meas !== 1'b0)
            fail($sformatf("%s: en %b, cal_done %b, cal_meas %b, not low", phase, en, cal_done, cal_meas));
        if (strobe !== 1'b0 || selq !== 1'b0 || swap !== 1'b0 || cal_err !== 1'b0)
            fail($sformatf("%s: strobe %b, selq %b, swap %b, cal_err %b, not low", phase, strobe, selq, swap, cal_err));
    endtask

    // ONE CASE
    // The board holds every input at level while rst_n is low, with the clock either held at the
    // same level or running. It then drives known inputs, releases rst_n between clock edges, and
    // every output must stay known through the whole calibration that follows.
    task automatic reset_case(input logic level, input bit clock_runs, input real vpi, input real vpq,
                              input real vc);
        logic known;
        int   n;
        case_no++;
        known = (level === 1'bx) ? 1'b0 : level;

        rst_n     = 1'b0;
        cal_start = level;
        comp      = level;
        pole      = {level, level};
        clk_run   = clock_runs;
        if (!clock_runs) clk_cal = level;
        repeat (8) begin
            #(TCLK / 2);
            check_known("reset held");
            check_reset_state("reset held");
        end

        cal_start = known;
        comp      = known;
        pole      = {level === 1'bx ? 1'b0 : level, 1'b1};
        vpath_i   = vpi;
        vpath_q   = vpq;
        vcmp      = vc;
        if (!clock_runs) clk_cal = 1'b0;
        clk_run = 1'b1;
        repeat (4) begin
            #(TCLK / 2);
            check_known("inputs known, reset held");
            check_reset_state("inputs known, reset held");
        end

        rst_n = 1'b1;
        repeat (2) begin
            #(TCLK / 2);
            check_known("reset released");
            check_reset_state("reset released");
        end

        n = 0;
        while (!(cal_done === 1'b1) && n < 2 * MAXCYC) begin
            #(TCLK / 2);
            check_known("calibration");
            if (n == 40) cal_start = 1'b0;
            n++;
        end
        if (cal_done !== 1'b1) fail("no cal_done after reset");
        if (cal_err !== 1'b0) fail("cal_err raised for offsets in range");
        repeat (4) begin
            #(TCLK / 2);
            check_known("done");
        end
    endtask

    // POLE DECODE
    task automatic check_pole(input logic [1:0] p, input logic [2:0] expected);
        pole = p;
        #1;
        if (sel !== expected) fail($sformatf("pole %0d gives sel %b, not %b", p, sel, expected));
    endtask

    initial begin
        cal_start = 1'bx;
        comp      = 1'bx;
        pole      = 2'bxx;
        vpath_i   = 0.0;
        vpath_q   = 0.0;
        vcmp      = 0.0;
        #(TCLK / 4);

        // outputs come out of power-up unknown; the first assertion must clear them
        reset_case(1'b0, 1'b0,  12.3,  -7.9,  4.1);
        reset_case(1'b1, 1'b0, -31.0,  22.2, -9.5);
        reset_case(1'bx, 1'b0,  45.5, -40.1,  2.2);
        reset_case(1'b0, 1'b1,  -3.3,  60.7, 11.0);
        reset_case(1'b1, 1'b1,  70.0,   1.5, -1.0);
        reset_case(1'bx, 1'b1, -55.2, -12.6, 15.4);

        check_pole(2'd0, 3'b100);
        check_pole(2'd1, 3'b010);
        check_pole(2'd2, 3'b001);
        check_pole(2'd3, 3'b010);

        $display("reset cases %0d", case_no);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
