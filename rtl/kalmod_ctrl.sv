// kalmod_ctrl: pole setting decoder (architecture.md section 3).
// pole[1:0] = 0: 7 MHz, 1: 20 MHz, 2: 50 MHz, to the one-hot sel = {sel2, sel1, sel0}
// (sel2 = 7 MHz, sel1 = 20 MHz, sel0 = 50 MHz). pole = 3 is no setting: it decodes
// to 20 MHz, the default setting, so that sel is one-hot for every input.
// Combinational: the pole setting is static while the modulator runs.
module kalmod_ctrl (
    input  logic [1:0] pole,   // pole setting code
    output logic [2:0] sel     // {sel2, sel1, sel0}, one-hot
);

    always_comb begin
        case (pole)
            2'd0:    sel = 3'b100;   // 7 MHz
            2'd1:    sel = 3'b010;   // 20 MHz
            2'd2:    sel = 3'b001;   // 50 MHz
            default: sel = 3'b010;   // 3 is no setting: 20 MHz
        endcase
    end

endmodule
