// ----------------------------------------------------------------------------
// paths_alias.v  Mapped netlist with buses, escaped names and assigns
// ----------------------------------------------------------------------------

module paths_alias(a, b, en, s, flag);
  input [1:0] a;
  wire [1:0] a;
  input [0:1] b;
  wire [0:1] b;
  input en;
  wire en;
  output [2:0] s;
  wire [2:0] s;
  output flag;
  wire flag;
  wire _0_;
  wire _1_;
  wire middle;
  wire [1:0] tie;
  wire \stage[0].a ;
  wire \stage[0].s ;
  wire \stage[1].s ;
  /* Cells */
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(\stage[0].a ),
    .B(b[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(a[1]),
    .B(tie[1]),
    .Y(\stage[1].s )
  );
  sky130_fd_sc_hd__inv_4 _4_ (
    .A(_0_),
    .Y(\stage[0].s )
  );
  sky130_fd_sc_hd__nand2_1 _5_ (
    .A(en),
    .B(tie[0]),
    .Y(_1_)
  );
  // Assigns
  assign \stage[0].a  = a[0];
  assign tie = { 1'b1, 1'h0 };
  assign middle = _1_;
  assign flag = middle;
  assign s = { 1'h0, \stage[1].s , \stage[0].s  };
endmodule
