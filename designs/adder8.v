// ----------------------------------------------------------------------------
// adder8.v  Eight-bit ripple-carry adder
// ----------------------------------------------------------------------------
// Seventeen inputs: two words and the carry in.

module full_adder (
    input  wire a,
    input  wire b,
    input  wire ci,
    output wire s,
    output wire co
);

    assign s  = a ^ b ^ ci;
    assign co = (a & b) | (ci & (a ^ b));

endmodule

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [7:0] s,
    output wire       co
);

    wire [8:0] carry;

    assign carry[0] = ci;
    assign co       = carry[8];

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : stage
            full_adder adder (
                .a  (a[bit_index]),
                .b  (b[bit_index]),
                .ci (carry[bit_index]),
                .s  (s[bit_index]),
                .co (carry[bit_index + 1])
            );
        end
    endgenerate

endmodule
