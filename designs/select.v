// Two 16-bit words selected by one line that a strong buffer fans out to every mux.
module select (
    input  [15:0] first,
    input  [15:0] second,
    input         choose,
    output [15:0] chosen
);
    wire choose_strong;

    sg13g2_buf_8 fanout (.A(choose), .X(choose_strong));

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : bits
            sg13g2_mux2_1 pick (.A0(first[bit_index]), .A1(second[bit_index]), .S(choose_strong), .X(chosen[bit_index]));
        end
    endgenerate
endmodule
