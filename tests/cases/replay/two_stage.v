// inv_1 drives nand2_2 A on the path and three more nand2_2 A pins held with B low.
module two_stage (
    input  a,
    input  enable,
    output y
);
    wire inverted;
    wire [2:0] spare;

    sg13g2_inv_1 first (.A(a), .Y(inverted));
    sg13g2_nand2_2 second (.A(inverted), .B(enable), .Y(y));
    sg13g2_nand2_2 held0 (.A(inverted), .B(1'b0), .Y(spare[0]));
    sg13g2_nand2_2 held1 (.A(inverted), .B(1'b0), .Y(spare[1]));
    sg13g2_nand2_2 held2 (.A(inverted), .B(1'b0), .Y(spare[2]));
endmodule
