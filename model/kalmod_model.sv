// Real-number model of the modulator, with the calibration logic of rtl/ in its loop.
module kalmod_model #(
    parameter real T_STEP       = 1.0 / (32.0 * 26.0e6),  // baseband time step (s)
    parameter real F_WARP       = 8.75e6,                 // the bilinear transform is exact here (Hz)
    parameter int  N_SETTLE     = 7,
    parameter int  N_SETTLE_LSB = 5,
    parameter int  N_END        = 10,
    parameter int  N_MEAS       = 4
) (
    input  logic       tick,         // one baseband step a rising edge
    input  logic       clk_cal,      // 26 MHz, its edges between ticks
    input  logic       rst_n,
    input  logic       cal_start,
    input  int         seed,         // decision noise
    input  logic       dc_only,      // the path as its DC transimpedance, no filter or pole
    input  real        i_dac_i,      // DAC differential currents (A)
    input  real        i_dac_q,

    input  real        rtia_ohm,
    input  real        fp_hz,
    input  real        f0_hz,
    input  real        q0,
    input  real        rpole_ohm,
    input  real        cpole_f,
    input  real        kload,
    input  real        gload_s,
    input  real        a3_per_v2,
    input  real        ilsb_a,
    input  real        sigma_n_v,
    input  real        gm_wanted,
    input  real        image_ratio,

    input  real        vos_path_i,   // path offsets at A3's output (V)
    input  real        vos_path_q,
    input  real        vos_cmp1_i,   // comparator offsets ahead of the swap (V)
    input  real        vos_cmp1_q,
    input  real        vos_cmp2,     // comparator offset behind the swap (V)

    output real        v_a3_i,       // A3 outputs (V, differential)
    output real        v_a3_q,
    output real        v_mix_i,      // mixer inputs (V, differential)
    output real        v_mix_q,
    output real        rf_re,        // RF complex envelope around fLO (V, differential)
    output real        rf_im,
    output logic [7:0] trim_i,
    output logic [7:0] trim_q,
    output logic       en,
    output logic       cal_meas,
    output logic       cal_done,
    output logic       cal_err
);

    localparam real PI = 3.14159265358979323846;

    logic comp, selq, swap, strobe;

    // CALIBRATION LOGIC
    kalmod_cal #(.N_SETTLE(N_SETTLE), .N_SETTLE_LSB(N_SETTLE_LSB), .N_END(N_END), .N_MEAS(N_MEAS)) u_cal (
        .clk      (clk_cal),
        .rst_n    (rst_n),
        .cal_start(cal_start),
        .comp     (comp),
        .trim_i   (trim_i),
        .trim_q   (trim_q),
        .selq     (selq),
        .swap     (swap),
        .strobe   (strobe),
        .en       (en),
        .cal_meas (cal_meas),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    // BILINEAR TRANSFORM
    // s = K (1 - 1/z) / (1 + 1/z), with K prewarped so that F_WARP maps exactly. The plain 2 / T_STEP
    // would move 8.75 MHz by 0.04 %, about 0.01 dB on the filter's edge.
    real k_warp;
    initial k_warp = 2.0 * PI * F_WARP / $tan(PI * F_WARP * T_STEP);

    // STATE, index 0 for I and 1 for Q
    real tia_x [2], tia_y [2];                       // TIA real pole
    real bq_x1 [2], bq_x2 [2], bq_y1 [2], bq_y2 [2];  // Tow-Thomas biquad
    real pole_a [2], pole_v [2];                     // loaded pole: its input and output
    int  noise_seed;
    bit  seeded = 1'b0;
    bit  strobe_seen = 1'b0;

    initial begin
        for (int p = 0; p < 2; p++) begin
            tia_x[p] = 0.0;  tia_y[p] = 0.0;
            bq_x1[p] = 0.0;  bq_x2[p] = 0.0;  bq_y1[p] = 0.0;  bq_y2[p] = 0.0;
            pole_a[p] = 0.0; pole_v[p] = 0.0;
        end
        comp = 1'b0;
    end

    function automatic real gauss();
        return real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
    endfunction

    always @(posedge tick) begin
        real i_in [2], a3 [2], v [2];
        real wp, w0, kk, den, x, y;
        real alpha, beta, m, rhs_i, rhs_q, det;
        real v_sel, z_re, z_im, g_image;

        if (!seeded) begin
            noise_seed = seed;
            seeded     = 1'b1;
        end
        kk = k_warp;

        // TRIM DAC
        // (code - 128) I_lsb joins the DAC current at the TIA's input
        i_in[0] = i_dac_i + (real'(trim_i) - 128.0) * ilsb_a;
        i_in[1] = i_dac_q + (real'(trim_q) - 128.0) * ilsb_a;

        // TIA AND BIQUAD
        // R_tia / (1 + s/wp) * w0^2 / (s^2 + s w0/Q + w0^2)
        wp = 2.0 * PI * fp_hz;
        w0 = 2.0 * PI * f0_hz;
        den = kk * kk + kk * w0 / q0 + w0 * w0;
        for (int p = 0; p < 2; p++) begin
            x = i_in[p];
            y = (x + tia_x[p] - (1.0 - kk / wp) * tia_y[p]) / (1.0 + kk / wp);
            tia_x[p] = x;
            tia_y[p] = y;

            x = y;
            y = (w0 * w0 * (x + 2.0 * bq_x1[p] + bq_x2[p]) - 2.0 * (w0 * w0 - kk * kk) * bq_y1[p]
                 - (kk * kk - kk * w0 / q0 + w0 * w0) * bq_y2[p]) / den;
            bq_x2[p] = bq_x1[p];
            bq_x1[p] = x;
            bq_y2[p] = bq_y1[p];
            bq_y1[p] = y;
        end
        if (dc_only) begin
            a3[0] = rtia_ohm * i_in[0] + vos_path_i;
            a3[1] = rtia_ohm * i_in[1] + vos_path_q;
        end else begin
            a3[0] = rtia_ohm * bq_y1[0] + vos_path_i;
            a3[1] = rtia_ohm * bq_y1[1] + vos_path_q;
        end

        // LOADED POLE
        // C dv_I/dt = (a3_I - v_I)/R - kG (v_I + v_Q) and C dv_Q/dt = (a3_Q - v_Q)/R - kG (v_Q - v_I),
        // the mixer's load only while en is high. Trapezoidal with the prewarped K:
        // (K - A) v[n] = (K + A) v[n-1] + alpha (a[n] + a[n-1]).
        alpha = 1.0 / (rpole_ohm * cpole_f);
        beta  = en ? kload * gload_s / cpole_f : 0.0;
        m     = kk + alpha + beta;
        rhs_i = (kk - alpha - beta) * pole_v[0] - beta * pole_v[1] + alpha * (a3[0] + pole_a[0]);
        rhs_q = beta * pole_v[0] + (kk - alpha - beta) * pole_v[1] + alpha * (a3[1] + pole_a[1]);
        det   = m * m + beta * beta;
        pole_v[0] = (m * rhs_i - beta * rhs_q) / det;
        pole_v[1] = (beta * rhs_i + m * rhs_q) / det;
        pole_a[0] = a3[0];
        pole_a[1] = a3[1];
        if (dc_only) begin
            pole_v[0] = a3[0];
            pole_v[1] = a3[1];
        end

        // ODD TERM
        for (int p = 0; p < 2; p++)
            v[p] = pole_v[p] - a3_per_v2 * pole_v[p] * pole_v[p] * pole_v[p];

        // COMPARATOR
        // It decides at the first tick after strobe rises, when selq and swap are settled, and holds.
        if (strobe && !strobe_seen) begin
            v_sel = selq ? v[1] + vos_cmp1_q : v[0] + vos_cmp1_i;
            comp <= ((swap ? -v_sel : v_sel) + vos_cmp2 + sigma_n_v * gauss()) > 0.0;
        end
        strobe_seen = strobe;

        // MIXER
        // rf = G_m z + G_i conj(z) with z = I - jQ, nothing while en is low
        z_re    = v[0];
        z_im    = -v[1];
        g_image = gm_wanted * image_ratio;
        rf_re   = en ? (gm_wanted + g_image) * z_re : 0.0;
        rf_im   = en ? (gm_wanted - g_image) * z_im : 0.0;

        v_a3_i  = a3[0];
        v_a3_q  = a3[1];
        v_mix_i = v[0];
        v_mix_q = v[1];
    end

endmodule
