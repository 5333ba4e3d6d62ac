// ----------------------------------------------------------------------------
// sta_unknown_cell.v  Chain with a cell the fixture library lacks
// ----------------------------------------------------------------------------

module sta_chain (a, b, y);
  input a;
  input b;
  output y;
  wire middle;
  sta_inv first (
    .A(a),
    .Y(middle)
  );
  sky130_fd_sc_hd__nor2_1 second (
    .A(middle),
    .B(b),
    .Y(y)
  );
endmodule
