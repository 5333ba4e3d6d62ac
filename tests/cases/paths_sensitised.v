// ----------------------------------------------------------------------------
// paths_sensitised.v  Nand2 into xnor2, with an off-path nand2
// ----------------------------------------------------------------------------

module paths_sensitised(a, b, c, d, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  output y;
  wire y;
  output z;
  wire z;
  wire _3_;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(a),
    .B(b),
    .Y(_3_)
  );
  sky130_fd_sc_hd__xnor2_1 _1_ (
    .A(_3_),
    .B(c),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(c),
    .B(d),
    .Y(z)
  );
endmodule
