// Pole setting decoder: pole[1:0] to the one-hot sel of the switched pole.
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
