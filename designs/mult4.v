// ----------------------------------------------------------------------------
// mult4.v  Four by four unsigned multiplier
// ----------------------------------------------------------------------------
// Every bit of a and b feeds four partial products that meet again in the
// adders further on, so the long paths reconverge.

module mult4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [7:0] p
);

    assign p = a * b;

endmodule
