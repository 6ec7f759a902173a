// Testbench of the real-number model: one case a run, its figures as "name = number" lines.
`timescale 1ns / 1fs
module kalmod_model_tb;

    // The cal bench's settle counts (benches/cal/run.sh)
    parameter int  N_SETTLE     = 7;
    parameter int  N_SETTLE_LSB = 5;
    parameter int  N_END        = 8;
    parameter int  N_MEAS       = 3;

    localparam real PI      = 3.14159265358979323846;
    localparam real F_CAL   = 26.0e6;
    localparam real T_STEP  = 1.0 / (32.0 * F_CAL);
    localparam real F_BIN   = 0.25e6;               // DFT bin: every tone and product lies on it
    localparam int  N_READ  = 3328;                 // 1 / F_BIN in steps
    localparam int  N_SET   = 1664;                 // 2 us for the path to settle before the read
    localparam int  N_REL   = 666;                  // rst_n released at 0.8 us, as in the cal bench
    localparam int  N_LIMIT = 20000;                // 24 us for the calibration to end
    localparam real I_FULL  = 200.0e-6;             // DAC differential full scale (A)
    localparam real DAC_A   = 0.573;                // the power bench's share of full scale
    localparam int  N_TONES = 20;                   // multitone: -4.75 to +4.75 MHz, 0.5 MHz apart

    // PARAMETER FILE
    localparam int N_PARAMS = 13;
    string names [N_PARAMS] = '{"rtia_ohm", "fp_hz", "f0_hz", "q0", "rpole_ohm", "cpole_f", "kload",
                                "gload_s", "a3_per_v2", "ilsb_a", "sigma_n_v", "gm_wanted", "image_ratio"};
    real   values [N_PARAMS];
    bit    found [N_PARAMS];

    // The run script takes a "model:" line as the failure of the run, whatever follows it.
    function automatic void fail(input string message);
        $display("model: %s", message);
        $finish;
    endfunction

    // a decimal number with an optional exponent and nothing after it
    function automatic bit is_number(input string text);
        int i = 0, digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    task automatic read_params(input string path);
        int    fd, count;
        string line, name, equals, text, extra;
        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot read %s", path));
        while ($fgets(line, fd)) begin
            name = ""; equals = ""; text = ""; extra = "";
            count = $sscanf(line, "%s %s %s %s", name, equals, text, extra);
            if (count <= 0 || name == "") continue;
            if (count != 3 || equals != "=")
                fail($sformatf("%s: a line that starts with '%s' is no 'name = value' line", path, name));
            for (int k = 0; k < N_PARAMS; k++) begin
                if (name == names[k]) begin
                    if (!is_number(text)) fail($sformatf("%s: %s = %s is not a number", path, name, text));
                    if (found[k]) fail($sformatf("%s: %s is given twice", path, name));
                    values[k] = text.atoreal();
                    found[k]  = 1'b1;
                end
            end
        end
        $fclose(fd);
    endtask

    function automatic bit has(input string name);
        for (int k = 0; k < N_PARAMS; k++)
            if (name == names[k]) return found[k];
        return 0;
    endfunction

    function automatic real param(input string name);
        for (int k = 0; k < N_PARAMS; k++)
            if (name == names[k]) begin
                if (!found[k]) fail($sformatf("the parameter file has no %s", name));
                return values[k];
            end
        fail($sformatf("no parameter %s", name));
        return 0.0;
    endfunction

    function automatic real not_zero(input string name);
        if (param(name) == 0.0) fail($sformatf("%s must not be zero", name));
        return param(name);
    endfunction

    function automatic real positive(input string name);
        if (!(param(name) > 0.0)) fail($sformatf("%s = %g must be positive", name, param(name)));
        return param(name);
    endfunction

    function automatic real not_negative(input string name);
        if (param(name) < 0.0) fail($sformatf("%s = %g must not be negative", name, param(name)));
        return param(name);
    endfunction

    // DUT
    logic       tick = 1'b0, clk_cal = 1'b0, rst_n = 1'b0, cal_start = 1'b0;
    int         seed = 1;
    logic       dc_only = 1'b0;
    real        i_dac_i = 0.0, i_dac_q = 0.0;
    real        rtia_ohm, fp_hz, f0_hz, q0, rpole_ohm, cpole_f, kload, gload_s, a3_per_v2, ilsb_a;
    real        sigma_n_v, gm_wanted, image_ratio;
    real        vos_path_i = 0.0, vos_path_q = 0.0, vos_cmp1_i = 0.0, vos_cmp1_q = 0.0, vos_cmp2 = 0.0;
    real        v_a3_i, v_a3_q, v_mix_i, v_mix_q, rf_re, rf_im;
    logic [7:0] trim_i, trim_q;
    logic       en, cal_meas, cal_done, cal_err;

    kalmod_model #(.T_STEP(T_STEP), .N_SETTLE(N_SETTLE), .N_SETTLE_LSB(N_SETTLE_LSB), .N_END(N_END),
                   .N_MEAS(N_MEAS)) dut (.*);

    // CLOCK
    // The model steps on tick's rising edge; inputs change and clk_cal toggles on its falling edge.
    always #(T_STEP * 0.5e9) tick = ~tick;

    // RUN
    string mode, path;
    real   fbb = 8.75e6;
    int    tone_seed = 1;
    real   amp [N_TONES], freq [N_TONES], phi [N_TONES];

    // RECORDS
    // complex envelopes I - jQ read at A3's output, the mixer's input and RF, one after the other
    localparam int AT_A3 = 0, AT_MIX = 1, AT_RF = 2;
    real   rec_re [3 * N_READ], rec_im [3 * N_READ];

    // one DFT bin, (1/N) sum x[n] exp(-j 2 pi f n T)
    task automatic dft(input int at, input real f, output real x_re, output real x_im);
        real c, s, re, im;
        x_re = 0.0;
        x_im = 0.0;
        for (int k = 0; k < N_READ; k++) begin
            c  = $cos(2.0 * PI * f * k * T_STEP);
            s  = $sin(2.0 * PI * f * k * T_STEP);
            re = rec_re[at * N_READ + k];
            im = rec_im[at * N_READ + k];
            x_re += re * c + im * s;
            x_im += im * c - re * s;
        end
        x_re /= N_READ;
        x_im /= N_READ;
    endtask

    function automatic real mag(input real re, input real im);
        return $sqrt(re * re + im * im);
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // |R_tia / (1 + s/wp) * w0^2 / (s^2 + s w0/Q + w0^2)| at f
    function automatic real filter_exact(input real f);
        real w, wp, w0;
        w  = 2.0 * PI * f;
        wp = 2.0 * PI * fp_hz;
        w0 = 2.0 * PI * f0_hz;
        return (rtia_ohm > 0.0 ? rtia_ohm : -rtia_ohm) / $sqrt(1.0 + (w / wp) ** 2)
               * w0 * w0 / $sqrt((w0 * w0 - w * w) ** 2 + (w * w0 / q0) ** 2);
    endfunction

    // |1 / (1 + j w R C + k G R (1 + j))|, the loaded pole for a wanted sideband at f
    function automatic real pole_exact(input real f);
        real w, kgr;
        w   = 2.0 * PI * f;
        kgr = kload * gload_s * rpole_ohm;
        return 1.0 / $sqrt((1.0 + kgr) ** 2 + (w * rpole_ohm * cpole_f + kgr) ** 2);
    endfunction

    task automatic figure(input string name, input real value);
        $display("%s = %.6g", name, value);
    endtask

    int  n = 0;               // the step that the model takes at the next rising tick
    int  phase = 0;           // falling ticks since clk_cal last toggled
    int  n_on = -1;           // the signal's first step
    int  n_done = -1;
    int  n_meas = 0;
    real sum_i = 0.0, sum_q = 0.0;

    initial begin
        real plus;

        // PLUSARGS
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE");
        if (!$value$plusargs("case=%s", mode)) fail("no +case=tone|multitone|cal|filter");
        if (mode != "tone" && mode != "multitone" && mode != "cal" && mode != "filter")
            fail($sformatf("unknown case %s", mode));
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("tone_seed=%d", tone_seed)) tone_seed = 1;
        if ($value$plusargs("fbb=%f", plus)) fbb = plus;
        if ($value$plusargs("path_i_mv=%f", plus)) vos_path_i = plus * 1e-3;
        if ($value$plusargs("path_q_mv=%f", plus)) vos_path_q = plus * 1e-3;
        if ($value$plusargs("cmp1_i_mv=%f", plus)) vos_cmp1_i = plus * 1e-3;
        if ($value$plusargs("cmp1_q_mv=%f", plus)) vos_cmp1_q = plus * 1e-3;
        if ($value$plusargs("cmp2_mv=%f", plus)) vos_cmp2 = plus * 1e-3;
        if (fbb <= 0.0 || fbb - F_BIN * $rtoi(fbb / F_BIN + 0.5) > 1.0e-3
            || fbb - F_BIN * $rtoi(fbb / F_BIN + 0.5) < -1.0e-3)
            fail($sformatf("fbb = %g Hz is not a positive multiple of %g Hz", fbb, F_BIN));

        // PARAMETERS
        // The calibration holds en low to its end, so the mixer and its load never enter the cal case.
        // modelrange gives that case only the trim, the path's DC and the noise, because its question is
        // the trim's range: the path is then its DC transimpedance, settled at every step, and has no
        // odd term (at typ that term is 12 uV at the range case's 75 mV, under 2 % of an LSB).
        read_params(path);
        rtia_ohm  = not_zero("rtia_ohm");
        ilsb_a    = not_zero("ilsb_a");
        sigma_n_v = not_negative("sigma_n_v");
        if (rtia_ohm * ilsb_a < 0.0)
            fail("rtia_ohm and ilsb_a have opposite signs: a larger code must raise the path");
        dc_only = mode == "cal" && !has("fp_hz") && !has("f0_hz") && !has("q0") && !has("rpole_ohm")
                  && !has("cpole_f") && !has("a3_per_v2");
        if (!dc_only) begin
            fp_hz     = positive("fp_hz");
            f0_hz     = positive("f0_hz");
            q0        = positive("q0");
            rpole_ohm = positive("rpole_ohm");
            cpole_f   = positive("cpole_f");
            a3_per_v2 = param("a3_per_v2");
        end else begin
            // unused with dc_only, and finite so that the bypassed filter stays quiet
            fp_hz     = 1.0;
            f0_hz     = 1.0;
            q0        = 1.0;
            rpole_ohm = 1.0;
            cpole_f   = 1.0;
            a3_per_v2 = 0.0;
        end
        if (mode == "cal") begin
            kload       = 0.0;
            gload_s     = 0.0;
            gm_wanted   = 0.0;
            image_ratio = 0.0;
        end else begin
            kload       = not_negative("kload");
            gload_s     = not_negative("gload_s");
            gm_wanted   = positive("gm_wanted");
            image_ratio = not_negative("image_ratio");
        end

        // MULTITONE
        // The tone's power, split evenly, with phases drawn from a fixed seed
        for (int k = 0; k < N_TONES; k++) begin
            amp[k]  = I_FULL * DAC_A / $sqrt(N_TONES);
            freq[k] = -4.75e6 + 0.5e6 * k;
            phi[k]  = 2.0 * PI * $dist_uniform(tone_seed, 0, 1000000) * 1.0e-6;
        end
    end

    // the DAC's complex envelope i_I - j i_Q at step k of the signal
    task automatic drive(input int k);
        real t, x_re, x_im;
        t = k * T_STEP;
        x_re = 0.0;
        x_im = 0.0;
        if (mode == "multitone") begin
            for (int m = 0; m < N_TONES; m++) begin
                x_re += amp[m] * $cos(2.0 * PI * freq[m] * t + phi[m]);
                x_im += amp[m] * $sin(2.0 * PI * freq[m] * t + phi[m]);
            end
        end else begin
            x_re = I_FULL * DAC_A * $cos(2.0 * PI * fbb * t);
            x_im = I_FULL * DAC_A * $sin(2.0 * PI * fbb * t);
        end
        i_dac_i = x_re;
        i_dac_q = mode == "filter" ? 0.0 : -x_im;
    endtask

    // STEPS
    // At each falling tick: read what the model made at step n - 1, then set the inputs of step n.
    always @(negedge tick) begin
        int k;
        if (n > 0) begin
            // CALIBRATION
            if (cal_meas) begin
                sum_i += v_mix_i;
                sum_q += v_mix_q;
                n_meas++;
            end
            if (cal_done && n_done < 0) begin
                n_done = n - 1;
                if (mode == "cal") report_cal();
                n_on = n;
            end
            if (mode != "filter" && n_done < 0 && n > N_REL + N_LIMIT)
                fail($sformatf("the calibration did not end within %0d steps", N_LIMIT));

            // RECORD
            k = n - 1 - n_on - N_SET;
            if (n_on >= 0 && k >= 0 && k < N_READ) begin
                rec_re[AT_A3 * N_READ + k]  = v_a3_i;
                rec_im[AT_A3 * N_READ + k]  = -v_a3_q;
                rec_re[AT_MIX * N_READ + k] = v_mix_i;
                rec_im[AT_MIX * N_READ + k] = -v_mix_q;
                rec_re[AT_RF * N_READ + k]  = rf_re;
                rec_im[AT_RF * N_READ + k]  = rf_im;
                if (k == N_READ - 1) begin
                    if (mode == "tone") report_tone();
                    else if (mode == "multitone") report_multitone();
                    else report_filter();
                end
            end
        end

        // INPUTS OF STEP n
        // rst_n is released half a clk_cal phase away from its edges
        if (mode == "filter" && n_on < 0) n_on = 0;
        if (mode != "filter" && n >= N_REL && phase == 8) rst_n = 1'b1;
        if (n_on >= 0 && n >= n_on) drive(n - n_on);
        n = n + 1;

        phase = phase + 1;
        if (phase == 16) begin
            phase   = 0;
            clk_cal = ~clk_cal;
        end
    end

    // REPORTS
    task automatic report_cal();
        if (n_meas == 0) fail("cal_meas never rose");
        figure("cal_err", cal_err);
        figure("code_i", trim_i);
        figure("code_q", trim_q);
        figure("offset_i_mv", sum_i / n_meas * 1e3);
        figure("offset_q_mv", sum_q / n_meas * 1e3);
        figure("cal_time_us", (n_done - N_REL) * T_STEP * 1e6);
        $finish;
    endtask

    task automatic report_tone();
        real a, up_re, up_im, lo_re, lo_im, mix_re, mix_im, a3_re, a3_im, exact;
        a = I_FULL * DAC_A;
        dft(AT_RF, fbb, up_re, up_im);
        dft(AT_RF, -fbb, lo_re, lo_im);
        dft(AT_MIX, fbb, mix_re, mix_im);
        dft(AT_A3, fbb, a3_re, a3_im);
        if (!(mag(up_re, up_im) > 0.0)) fail("no wanted sideband in the envelope");
        exact = filter_exact(fbb) * pole_exact(fbb);
        figure("gain_model_dbohm", db(mag(up_re, up_im) / a));
        figure("image_model_dbc", db(mag(lo_re, lo_im) / mag(up_re, up_im)));
        figure("a3_dbohm", db(mag(a3_re, a3_im) / a));
        figure("mixer_dbohm", db(mag(mix_re, mix_im) / a));
        figure("mixer_exact_dbohm", db(exact));
        figure("mixer_error_db", distance(db(mag(mix_re, mix_im) / a), db(exact)));
        figure("code_i", trim_i);
        figure("code_q", trim_q);
        $finish;
    endtask

    task automatic report_multitone();
        real x_re, x_im, p, main, upper, lower;
        int  m;
        main  = 0.0;
        upper = 0.0;
        lower = 0.0;
        // channels of 10 MHz: bins below 5 MHz, and from 5 to 15 MHz on either side
        for (m = -59; m <= 59; m++) begin
            dft(AT_RF, m * F_BIN, x_re, x_im);
            p = x_re * x_re + x_im * x_im;
            if (m > -20 && m < 20) main += p;
            else if (m > 20) upper += p;
            else if (m < -20) lower += p;
        end
        if (!(main > 0.0)) fail("no power in the main channel");
        figure("aclr_dbc", 10.0 * $log10((upper > lower ? upper : lower) / main));
        figure("aclr_upper_dbc", 10.0 * $log10(upper / main));
        figure("aclr_lower_dbc", 10.0 * $log10(lower / main));
        $finish;
    endtask

    task automatic report_filter();
        real x_re, x_im, model_ohm;
        dft(AT_A3, fbb, x_re, x_im);
        model_ohm = 2.0 * mag(x_re, x_im) / (I_FULL * DAC_A);
        figure("filter_dbohm", db(model_ohm));
        figure("filter_exact_dbohm", db(filter_exact(fbb)));
        figure("filter_error_db", distance(db(model_ohm), db(filter_exact(fbb))));
        $finish;
    endtask

endmodule
