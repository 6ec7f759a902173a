// Start-up offset calibration of the I and Q baseband paths.
module kalmod_cal #(
    parameter int N_SETTLE = 7,   // clk cycles from a code change to the I decision, trial bits 6..4
                                  // (steps up to 64 final codes, 45 mV: the path's step response)
    parameter int N_SETTLE_LSB = 5,  // the same for trial bits 3..0 (steps of 16 final codes or less)
    parameter int N_END    = 10,  // clk cycles from the final code to cal_meas (largest final step)
    parameter int N_MEAS   = 4    // clk cycles of cal_meas (>= 100 ns for the bench's average)
) (
    input  logic       clk,        // clk_cal, 26 MHz
    input  logic       rst_n,      // asynchronous reset, active low; its release starts a calibration
    input  logic       cal_start,  // rising edge (after a 2-flop synchroniser) restarts a calibration
    input  logic       comp,       // comparator decision, held between strobes
    output logic [7:0] trim_i,     // I path trim DAC code, offset binary (128 = zero)
    output logic [7:0] trim_q,     // Q path trim DAC code
    output logic       selq,       // comparator mux: 0 reads the I path, 1 the Q path
    output logic       swap,       // comparator input swap (second pass)
    output logic       strobe,     // comparator clock: rising edge decides
    output logic       en,         // LO and mixer enable: low during the calibration
    output logic       cal_meas,   // read window for the residual, final codes settled, en low
    output logic       cal_done,   // calibration finished, en high
    output logic       cal_err     // a pass ended at a range end
);

    localparam int NBIT = 7;  // search bits (even codes of the 8-bit DAC)
    localparam int CW   = $clog2((N_SETTLE > N_END ? (N_SETTLE > N_MEAS ? N_SETTLE : N_MEAS)
                                                   : (N_END > N_MEAS ? N_END : N_MEAS)) + 1);

    localparam logic [CW-1:0] SET_LAST  = N_SETTLE - 1;
    localparam logic [CW-1:0] SETL_LAST = N_SETTLE_LSB - 1;
    localparam logic [CW-1:0] END_LAST  = N_END - 1;
    localparam logic [CW-1:0] MEAS_LAST = N_MEAS - 1;
    localparam logic [2:0]    TOP_BIT   = NBIT - 1;

    typedef enum logic [2:0] {
        S_START,   // codes at mid-scale, en low: entered at reset and at cal_start
        S_SETTLE,  // trial codes applied: wait N_SETTLE cycles for the path to settle
        S_STRB_I,  // strobe high with selq = 0: the comparator decides the I path
        S_SEL_Q,   // strobe low, take the I decision, switch the mux to Q for one cycle
        S_STRB_Q,  // strobe high with selq = 1: the comparator decides the Q path
        S_END,     // final codes c1 + c2 + 1 loaded, en low: wait N_END cycles
        S_MEAS,    // cal_meas high for N_MEAS cycles: the residual's read window
        S_DONE     // en and cal_done high until cal_start or reset
    } state_t;

    state_t              state, state_n;
    logic [CW-1:0]       cnt, cnt_n;            // cycle counter of the waiting states
    logic                pass, pass_n;          // 0: normal pass, 1: swapped pass
    logic [2:0]          bitk, bitk_n;          // bit under trial, 6 down to 0
    logic [NBIT-1:0]     sar_i, sar_i_n;        // search codes (7 bit)
    logic [NBIT-1:0]     sar_q, sar_q_n;
    logic [NBIT-1:0]     c1_i, c1_i_n;          // results of the normal pass
    logic [NBIT-1:0]     c1_q, c1_q_n;
    logic [7:0]          fin_i, fin_i_n;        // final codes
    logic [7:0]          fin_q, fin_q_n;
    logic                dec_i, dec_i_n;        // I decision of the current trial
    logic                err, err_n;
    logic                cs_m, cs_s, cs_d;      // cal_start synchroniser and edge detector
    logic                start_req;
    logic                dec_now;               // the decision taken this cycle, inverted when swapped

    // outputs, registered from the next state so that strobe cannot glitch
    logic [7:0]          trim_i_n, trim_q_n;
    logic                selq_n, swap_n, strobe_n, en_n, meas_n, done_n;

    assign start_req = cs_s & ~cs_d;
    assign dec_now   = comp ^ pass;

    // a search code with bit k cleared when the decision says "above threshold"
    function automatic logic [NBIT-1:0] sar_step(input logic [NBIT-1:0] code, input logic [2:0] k,
                                                 input logic above);
        logic [NBIT-1:0] c;
        c = code;
        if (above) c[k] = 1'b0;
        if (k != 3'd0) c[k-1] = 1'b1;   // next trial bit
        return c;
    endfunction

    always_comb begin
        state_n = state;
        cnt_n   = cnt;
        pass_n  = pass;
        bitk_n  = bitk;
        sar_i_n = sar_i;
        sar_q_n = sar_q;
        c1_i_n  = c1_i;
        c1_q_n  = c1_q;
        fin_i_n = fin_i;
        fin_q_n = fin_q;
        dec_i_n = dec_i;
        err_n   = err;
        case (state)
            S_START: begin
                pass_n  = 1'b0;
                bitk_n  = TOP_BIT;
                sar_i_n = 7'b100_0000;
                sar_q_n = 7'b100_0000;
                err_n   = 1'b0;
                cnt_n   = '0;
                state_n = S_SETTLE;
            end
            S_SETTLE: begin
                // large steps (trial bits 6..4) get N_SETTLE cycles, small ones N_SETTLE_LSB
                if ((bitk >= 3'd4 && cnt >= SET_LAST) || (bitk < 3'd4 && cnt >= SETL_LAST)) begin
                    cnt_n   = '0;
                    state_n = S_STRB_I;
                end else begin
                    cnt_n = cnt + 1'b1;
                end
            end
            S_STRB_I: state_n = S_SEL_Q;
            S_SEL_Q: begin
                dec_i_n = dec_now;   // the I decision, taken one cycle after its strobe
                state_n = S_STRB_Q;
            end
            S_STRB_Q: begin
                // the Q decision is taken now; both codes step together
                sar_i_n = sar_step(sar_i, bitk, dec_i);
                sar_q_n = sar_step(sar_q, bitk, dec_now);
                cnt_n   = '0;
                if (bitk != 3'd0) begin
                    bitk_n  = bitk - 1'b1;
                    state_n = S_SETTLE;
                end else begin
                    // a pass ends; a result at either range end cannot be trusted (R4)
                    if (sar_i_n == '0 || sar_i_n == '1 || sar_q_n == '0 || sar_q_n == '1)
                        err_n = 1'b1;
                    if (pass == 1'b0) begin
                        c1_i_n  = sar_i_n;
                        c1_q_n  = sar_q_n;
                        pass_n  = 1'b1;
                        bitk_n  = TOP_BIT;
                        sar_i_n = 7'b100_0000;
                        sar_q_n = 7'b100_0000;
                        state_n = S_SETTLE;
                    end else begin
                        fin_i_n = {1'b0, c1_i} + {1'b0, sar_i_n} + 8'd1;   // c1 + c2 + 1 (R5)
                        fin_q_n = {1'b0, c1_q} + {1'b0, sar_q_n} + 8'd1;
                        pass_n  = 1'b0;
                        state_n = S_END;
                    end
                end
            end
            S_END: begin
                if (cnt >= END_LAST) begin
                    cnt_n   = '0;
                    state_n = S_MEAS;
                end else begin
                    cnt_n = cnt + 1'b1;
                end
            end
            S_MEAS: begin
                if (cnt >= MEAS_LAST) begin
                    cnt_n   = '0;
                    state_n = S_DONE;
                end else begin
                    cnt_n = cnt + 1'b1;
                end
            end
            S_DONE: state_n = S_DONE;
            default: state_n = S_START;
        endcase
        if (start_req) begin   // a new calibration from any state
            state_n = S_START;
            cnt_n   = '0;
            pass_n  = 1'b0;
        end
    end

    // output decode of the next state
    always_comb begin
        trim_i_n = 8'd128;
        trim_q_n = 8'd128;
        selq_n   = 1'b0;
        swap_n   = 1'b0;
        strobe_n = 1'b0;
        en_n     = 1'b0;
        meas_n   = 1'b0;
        done_n   = 1'b0;
        case (state_n)
            S_START: ;
            S_SETTLE, S_STRB_I, S_SEL_Q, S_STRB_Q: begin
                trim_i_n = {sar_i_n, 1'b0};
                trim_q_n = {sar_q_n, 1'b0};
                swap_n   = pass_n;
                selq_n   = (state_n == S_SEL_Q) || (state_n == S_STRB_Q);
                strobe_n = (state_n == S_STRB_I) || (state_n == S_STRB_Q);
            end
            S_END: begin
                trim_i_n = fin_i_n;
                trim_q_n = fin_q_n;
            end
            S_MEAS: begin
                trim_i_n = fin_i_n;
                trim_q_n = fin_q_n;
                meas_n   = 1'b1;
            end
            S_DONE: begin
                trim_i_n = fin_i_n;
                trim_q_n = fin_q_n;
                en_n     = 1'b1;
                done_n   = 1'b1;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_START;
            cnt      <= '0;
            pass     <= 1'b0;
            bitk     <= TOP_BIT;
            sar_i    <= 7'b100_0000;
            sar_q    <= 7'b100_0000;
            c1_i     <= '0;
            c1_q     <= '0;
            fin_i    <= 8'd128;
            fin_q    <= 8'd128;
            dec_i    <= 1'b0;
            err      <= 1'b0;
            cs_m     <= 1'b0;
            cs_s     <= 1'b0;
            cs_d     <= 1'b0;
            trim_i   <= 8'd128;
            trim_q   <= 8'd128;
            selq     <= 1'b0;
            swap     <= 1'b0;
            strobe   <= 1'b0;
            en       <= 1'b0;
            cal_meas <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            state    <= state_n;
            cnt      <= cnt_n;
            pass     <= pass_n;
            bitk     <= bitk_n;
            sar_i    <= sar_i_n;
            sar_q    <= sar_q_n;
            c1_i     <= c1_i_n;
            c1_q     <= c1_q_n;
            fin_i    <= fin_i_n;
            fin_q    <= fin_q_n;
            dec_i    <= dec_i_n;
            err      <= err_n;
            cs_m     <= cal_start;
            cs_s     <= cs_m;
            cs_d     <= cs_s;
            trim_i   <= trim_i_n;
            trim_q   <= trim_q_n;
            selq     <= selq_n;
            swap     <= swap_n;
            strobe   <= strobe_n;
            en       <= en_n;
            cal_meas <= meas_n;
            cal_done <= done_n;
        end
    end

    assign cal_err = err;

endmodule
