// One path through o21ai_1, a22oi_1, xnor2_1 and mux2_1; every side input is a port of its own.
module sensitise (
    input  a,
    input  [1:0] or_side,
    input  [2:0] and_side,
    input  xnor_side,
    input  [1:0] mux_side,
    output y
);
    wire ored, anded, compared;

    sg13g2_o21ai_1 first (.A1(or_side[0]), .A2(or_side[1]), .B1(a), .Y(ored));
    sg13g2_a22oi_1 second (.A1(ored), .A2(and_side[0]), .B1(and_side[1]), .B2(and_side[2]), .Y(anded));
    sg13g2_xnor2_1 third (.A(anded), .B(xnor_side), .Y(compared));
    sg13g2_mux2_1 fourth (.A0(mux_side[0]), .A1(mux_side[1]), .S(compared), .X(y));
endmodule
