// ----------------------------------------------------------------------------
// adder4.v  Four-bit ripple-carry adder
// ----------------------------------------------------------------------------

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

module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    output wire [3:0] s,
    output wire       co
);

    wire [4:0] carry;

    assign carry[0] = ci;
    assign co       = carry[4];

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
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
