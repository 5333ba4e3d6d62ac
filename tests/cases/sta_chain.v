// ----------------------------------------------------------------------------
// sta_chain.v  Two-inverter chain on the fixture library
// ----------------------------------------------------------------------------

module sta_chain (a, y);
  input a;
  output y;
  wire middle;
  sta_inv first (
    .A(a),
    .Y(middle)
  );
  sta_inv second (
    .A(middle),
    .Y(y)
  );
endmodule
