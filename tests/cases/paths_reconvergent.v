// ----------------------------------------------------------------------------
// paths_reconvergent.v  Start fans out and meets again at a nand2
// ----------------------------------------------------------------------------
// y = nand(a, s) with s = xnor(inv(a), b) = a ^ b, and z = xnor(y, c). The
// side input s of _2_ moves with every edge of a. A rise of a reaches z as a
// fall only when s ends high (b low) and _3_ passes y as it is (c high), so
// b = 0, c = 1 is the one vector, and s rises with a under it.

module paths_reconvergent(a, b, c, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output z;
  wire z;
  wire _4_;
  wire _5_;
  wire _6_;
  sky130_fd_sc_hd__inv_4 _0_ (
    .A(a),
    .Y(_4_)
  );
  sky130_fd_sc_hd__xnor2_1 _1_ (
    .A(_4_),
    .B(b),
    .Y(_5_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(_5_),
    .Y(_6_)
  );
  sky130_fd_sc_hd__xnor2_1 _3_ (
    .A(_6_),
    .B(c),
    .Y(z)
  );
endmodule
