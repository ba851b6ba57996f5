// Five cells in a row, each of another kind, for the hand check of a path.
module chain (
    input  a,
    input  b,
    input  c,
    input  d,
    input  e,
    output y
);
    wire inverted, nanded, compared, ored;

    sg13g2_inv_1 first (.A(a), .Y(inverted));
    sg13g2_nand2_2 second (.A(inverted), .B(b), .Y(nanded));
    sg13g2_xnor2_1 third (.A(nanded), .B(c), .Y(compared));
    sg13g2_o21ai_1 fourth (.A1(d), .A2(e), .B1(compared), .Y(ored));
    sg13g2_mux2_1 fifth (.A0(b), .A1(c), .S(ored), .X(y));
endmodule
