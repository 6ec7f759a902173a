// kalmod_cosim: the wrapper that runs kalmod_cal inside ngspice's d_cosim (Icarus, "ivlng").
// d_cosim reorders nothing only with one input and one output vector; in each the
// first node of the deck's list is the most significant bit:
//   din  = {clk_cal, rst_n, cal_start, comp}                       (din[3] = clk_cal)
//   dout = {trim_i[7:0], trim_q[7:0], selq, swap, strobe, en,
//           cal_meas, cal_done, cal_err}                           (dout[22] = trim_i[7])
// The timescale is needed by d_cosim; the logic itself has no delays.
`timescale 1ns / 1ps
module kalmod_cosim #(
    parameter int N_SETTLE     = 7,
    parameter int N_SETTLE_LSB = 5,
    parameter int N_END        = 10,
    parameter int N_MEAS       = 4
) (
    input  logic [3:0]  din,
    output logic [22:0] dout
);

    logic [7:0] trim_i, trim_q;
    logic       selq, swap, strobe, en, cal_meas, cal_done, cal_err;

    kalmod_cal #(.N_SETTLE(N_SETTLE), .N_SETTLE_LSB(N_SETTLE_LSB), .N_END(N_END), .N_MEAS(N_MEAS)) u_cal (
        .clk      (din[3]),
        .rst_n    (din[2]),
        .cal_start(din[1]),
        .comp     (din[0]),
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

    assign dout = {trim_i, trim_q, selq, swap, strobe, en, cal_meas, cal_done, cal_err};

endmodule
