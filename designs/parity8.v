// ----------------------------------------------------------------------------
// parity8.v  Eight-bit parity tree
// ----------------------------------------------------------------------------

module parity8 (
    input  wire [7:0] d,
    output wire       p
);

    wire [3:0] pair;
    wire [1:0] quad;

    assign pair[0] = d[0] ^ d[1];
    assign pair[1] = d[2] ^ d[3];
    assign pair[2] = d[4] ^ d[5];
    assign pair[3] = d[6] ^ d[7];

    assign quad[0] = pair[0] ^ pair[1];
    assign quad[1] = pair[2] ^ pair[3];

    assign p = quad[0] ^ quad[1];

endmodule
