// ----------------------------------------------------------------------------
// paths_false.v  Nand2 of a start and its own complement
// ----------------------------------------------------------------------------
// w = nand(a, inv(a)) is high under every vector, so no path through _1_ is
// sensitised. y = xnor(w, b) follows b under all four vectors of a and c,
// and z = nand(b, c) follows b under the two vectors with c high.

module paths_false(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire _4_;
  wire _5_;
  sky130_fd_sc_hd__inv_4 _0_ (
    .A(a),
    .Y(_4_)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(_4_),
    .Y(_5_)
  );
  sky130_fd_sc_hd__xnor2_1 _2_ (
    .A(_5_),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(b),
    .B(c),
    .Y(z)
  );
endmodule
