// Calibration and pole control logic of the modulator, the block placed by the digital flow.
module kalmod_logic #(
    parameter int N_SETTLE     = 7,
    parameter int N_SETTLE_LSB = 5,
    parameter int N_END        = 10,
    parameter int N_MEAS       = 4
) (
    input  logic       clk_cal,     // 26 MHz
    input  logic       rst_n,       // asynchronous assertion, released through a synchroniser
    input  logic       cal_start,
    input  logic       comp,
    input  logic [1:0] pole,
    output logic [7:0] trim_i,
    output logic [7:0] trim_q,
    output logic       selq,
    output logic       swap,
    output logic       strobe,
    output logic       en,
    output logic       cal_meas,
    output logic       cal_done,
    output logic       cal_err,
    output logic [2:0] sel
);

    // RESET SYNCHRONISER
    // A board releases rst_n at any time, so the release is retimed to clk_cal. Otherwise the
    // state register could leave reset split across two clock edges.
    logic rst_meta, rst_sync;

    always_ff @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    // CALIBRATION
    kalmod_cal #(
        .N_SETTLE    (N_SETTLE),
        .N_SETTLE_LSB(N_SETTLE_LSB),
        .N_END       (N_END),
        .N_MEAS      (N_MEAS)
    ) u_cal (
        .clk      (clk_cal),
        .rst_n    (rst_sync),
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

    // POLE SETTING
    kalmod_ctrl u_ctrl (
        .pole(pole),
        .sel (sel)
    );

endmodule
