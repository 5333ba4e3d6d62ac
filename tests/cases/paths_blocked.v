// ----------------------------------------------------------------------------
// paths_blocked.v  Nand2 path whose side input follows the start
// ----------------------------------------------------------------------------

module paths_blocked(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  wire a_n;
  sky130_fd_sc_hd__inv_4 _0_ (
    .A(a),
    .Y(a_n)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(a_n),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(b),
    .B(a_n),
    .Y(z)
  );
endmodule
