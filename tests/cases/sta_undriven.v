// ----------------------------------------------------------------------------
// sta_undriven.v  Design with a wire that nothing drives
// ----------------------------------------------------------------------------

module sta_undriven (
    input  wire a,
    input  wire b,
    output wire y
);

    wire floating;

    assign y = (a & b) ^ floating;

endmodule
