// Four-bit magnitude comparator with parity and a selected output.
module comparator (
    input  [3:0] a,
    input  [3:0] b,
    input        pick_b,
    output       greater,
    output       equal,
    output       parity,
    output [3:0] picked
);
    assign greater = a > b;
    assign equal   = a == b;
    assign parity  = ^{a, b};
    assign picked  = pick_b ? b : a;
endmodule
