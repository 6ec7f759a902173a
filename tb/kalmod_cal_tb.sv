// Self-checking testbench of kalmod_cal around a behavioural path, trim DAC and comparator.
`timescale 1ns / 1ps
module kalmod_cal_tb;

    localparam int    N_SETTLE     = 7;
    localparam int    N_SETTLE_LSB = 5;
    localparam int    N_END        = 10;
    localparam int    N_MEAS       = 4;
    localparam real   TCLK     = 38.462;     // 26 MHz
    localparam int    MAXCYC   = 2 * 7 * (N_SETTLE + 3) + N_END + N_MEAS + 20;

    logic       clk = 1'b0;
    logic       rst_n, cal_start, comp;
    logic [7:0] trim_i, trim_q;
    logic       selq, swap, strobe, en, cal_meas, cal_done, cal_err;

    kalmod_cal #(.N_SETTLE(N_SETTLE), .N_SETTLE_LSB(N_SETTLE_LSB), .N_END(N_END), .N_MEAS(N_MEAS)) dut (.*, .clk(clk));

    always #(TCLK / 2) clk = ~clk;

    // ---- behavioural chain ----
    real vpath_i, vpath_q, vcmp, lsb;
    function automatic real vout(input real vp, input logic [7:0] code);
        return vp + lsb * (real'(code) - 128.0);
    endfunction
    always @(posedge strobe) begin
        real v;
        v = selq ? vout(vpath_q, trim_q) : vout(vpath_i, trim_i);
        if (swap) v = -v;
        comp <= (v + vcmp > 0.0);
    end

    // ---- monitors (sample at the falling edge, away from the logic's edges) ----
    int         failures = 0;
    int         run_no   = 0;
    int         stable_cnt, meas_cnt;
    int         istrobe;        // I decisions since the calibration started (7 a pass)
    logic [7:0] p_ti, p_tq;
    logic       p_selq, p_swap, p_strobe, p_meas, p_done;
    real        res_i, res_q;
    logic       got_meas;

    task automatic fail(input string msg);
        failures++;
        $display("FAIL run %0d (vpath_i %0.3f, vpath_q %0.3f, vcmp %0.3f, lsb %0.3f mV): %s",
                 run_no, vpath_i, vpath_q, vcmp, lsb, msg);
    endtask

    always @(negedge clk) begin
        if (!rst_n) begin
            stable_cnt = 0;
            meas_cnt   = 0;
            istrobe    = 0;
        end else begin
            if (trim_i !== p_ti || trim_q !== p_tq) stable_cnt = 0;
            else stable_cnt++;
            if (en !== cal_done) fail("en differs from cal_done");
            if (strobe && !p_strobe) begin
                if (selq !== p_selq || swap !== p_swap) fail("selq or swap moved at a strobe");
                if (!selq) begin
                    // trial bit 6 - (istrobe mod 7): bits 6..4 need N_SETTLE, bits 3..0 N_SETTLE_LSB
                    if (stable_cnt < ((istrobe % 7) < 3 ? N_SETTLE : N_SETTLE_LSB))
                        fail($sformatf("I strobe %0d: %0d cycles after a code change", istrobe, stable_cnt));
                    istrobe++;
                end else if (stable_cnt < N_SETTLE_LSB + 2) begin
                    fail($sformatf("Q strobe %0d cycles after a code change", stable_cnt));
                end
            end
            if (cal_meas) begin
                if (!p_meas) begin
                    meas_cnt = 0;
                    if (stable_cnt < N_END) fail($sformatf("cal_meas %0d cycles after the final code", stable_cnt));
                end
                meas_cnt++;
                if (en) fail("en high in cal_meas");
                if (swap || strobe) fail("swap or strobe high in cal_meas");
                res_i    = vout(vpath_i, trim_i);
                res_q    = vout(vpath_q, trim_q);
                got_meas = 1'b1;
            end
            if (!cal_meas && p_meas) begin
                if (meas_cnt != N_MEAS) fail($sformatf("cal_meas lasted %0d cycles", meas_cnt));
                if (!(en && cal_done)) fail("en and cal_done not raised as cal_meas ends");
            end
            if (cal_done && !p_done && !(p_meas && !cal_meas)) fail("cal_done without a cal_meas window before");
        end
        p_ti = trim_i; p_tq = trim_q; p_selq = selq; p_swap = swap;
        p_strobe = strobe; p_meas = cal_meas; p_done = cal_done;
    end

    // ---- one calibration: expect_err 0 or 1, or -1 for "either" ----
    task automatic run_cal(input real vpi, input real vpq, input real vc, input real l,
                           input int expect_err, input bit by_reset);
        int n;
        vpath_i = vpi; vpath_q = vpq; vcmp = vc; lsb = l;
        run_no++;
        got_meas = 1'b0;
        if (by_reset) begin
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
        end else begin
            @(negedge clk) cal_start = 1'b1;
            istrobe = 0;
            @(negedge clk) cal_start = 1'b0;
            repeat (4) @(negedge clk);
            if (cal_done || en) fail("cal_start did not restart the calibration");
        end
        n = 0;
        while (!cal_done && n < MAXCYC) begin
            @(negedge clk);
            n++;
        end
        if (!cal_done) begin
            fail("no cal_done");
            return;
        end
        if (!got_meas) fail("no cal_meas window");
        if (expect_err == 1 && !cal_err) fail("range end not flagged (cal_err low)");
        if (expect_err == 0 && cal_err)  fail("cal_err raised in range");
        if (expect_err == 0) begin
            if (res_i > l + 1e-9 || res_i < -l - 1e-9) fail($sformatf("I residual %0.3f mV beyond one LSB", res_i));
            if (res_q > l + 1e-9 || res_q < -l - 1e-9) fail($sformatf("Q residual %0.3f mV beyond one LSB", res_q));
        end
    endtask

    // ---- a ramp of path offsets at one comparator offset; checks the residual's mean ----
    task automatic ramp(input real vc, input real l, input real span, input real step);
        real vp, sum_i, sum_q, amax;
        int  k;
        sum_i = 0.0; sum_q = 0.0; amax = 0.0; k = 0;
        for (vp = -span; vp <= span; vp += step) begin
            run_cal(vp, -0.8 * vp + 0.37, vc, l, 0, 1'b0);
            sum_i += res_i; sum_q += res_q; k++;
            if (res_i > amax) amax = res_i;
            if (-res_i > amax) amax = -res_i;
            if (res_q > amax) amax = res_q;
            if (-res_q > amax) amax = -res_q;
        end
        $display("ramp vcmp %0.2f mV, lsb %0.3f mV, %0d runs: mean residual I %0.4f Q %0.4f mV, largest %0.3f mV",
                 vc, l, k, sum_i / k, sum_q / k, amax);
        if (sum_i / k > 0.1 * l || sum_i / k < -0.1 * l) fail("I residual not centred over the ramp");
        if (sum_q / k > 0.1 * l || sum_q / k < -0.1 * l) fail("Q residual not centred over the ramp");
    endtask

    real vc_list[7] = '{0.0, 2.7, -3.1, 10.3, -13.9, 20.0, -20.0};

    initial begin
        real vc;
        rst_n = 1'b0; cal_start = 1'b0; comp = 1'b0;
        vpath_i = 0.0; vpath_q = 0.0; vcmp = 0.0; lsb = 0.7;
        repeat (3) @(negedge clk);
        // power-up: reset release alone starts the calibration
        run_cal(12.3, -7.9, 4.1, 0.7, 0, 1'b1);
        // ramps of path offset for comparator offsets up to 20 mV (|path| + |comp| <= 75 mV)
        foreach (vc_list[j]) begin
            vc = vc_list[j];
            ramp(vc, 0.7, 75.0 - (vc < 0 ? -vc : vc), 0.2137);
        end
        // comparator offsets to +/-75 mV with small path offsets
        for (vc = -75.0; vc <= 75.0; vc += 0.611) run_cal(0.29 - vc / 10.0, 1.13, vc, 0.7, 0, 1'b0);
        // trim gain off nominal (resistor corners, DAC gain error)
        ramp(7.7, 0.62, 70.0, 0.2713);
        ramp(-7.7, 0.78, 70.0, 0.2713);
        // both range ends: each pass runs to code 0 or 127
        run_cal( 95.0,   0.0,  0.0, 0.7, 1, 1'b0);   // I needs -95 mV: code 0
        run_cal(-95.0,   0.0,  0.0, 0.7, 1, 1'b0);   // I needs +95 mV: code 127
        run_cal(  0.0,  95.0,  0.0, 0.7, 1, 1'b0);   // Q low end
        run_cal(  0.0, -95.0,  0.0, 0.7, 1, 1'b0);   // Q high end
        run_cal(  0.0,   0.0, 95.0, 0.7, 1, 1'b0);   // comparator offset alone beyond range
        run_cal( 60.0,   0.0, 40.0, 0.7, 1, 1'b0);   // path + comparator beyond range in one pass
        run_cal(  5.0,  -3.0,  1.0, 0.7, 0, 1'b0);   // and a good run clears cal_err again
        // a restart in the middle of a calibration, and a reset in the middle
        @(negedge clk) cal_start = 1'b1;
        istrobe = 0;
        @(negedge clk) cal_start = 1'b0;
        repeat (40) @(negedge clk);
        run_cal(-33.3, 21.7, -11.0, 0.7, 0, 1'b0);
        repeat (50) @(negedge clk);
        run_cal(44.4, -50.5, 9.9, 0.7, 0, 1'b1);
        $display("runs %0d", run_no);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
