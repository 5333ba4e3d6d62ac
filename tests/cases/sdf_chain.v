// ----------------------------------------------------------------------------
// sdf_chain.v  One inverter between two ports for SDF tests
// ----------------------------------------------------------------------------

module sdf_chain(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sdf_inv _0_ (
    .A(a),
    .Y(y)
  );
endmodule
