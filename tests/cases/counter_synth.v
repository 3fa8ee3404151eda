// Counter netlist after synthesis

module counter(clk, rst_n, stop, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input stop;
  wire stop;
  output [7:0] q;
  wire [7:0] q;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  wire \count_n[0] ;
  wire \count_n[1] ;
  wire \count_n[2] ;
  wire \count_n[3] ;
  wire \count_n[4] ;
  wire \count_n[5] ;
  wire \count_n[6] ;
  wire \count_n[7] ;
  wire gated_clk;
  wire hold;
  wire hold_n;
  wire sync_clk;
  sg13g2_nand4_1 _4_ (
    .A(q[4]),
    .B(q[5]),
    .C(q[0]),
    .D(q[1]),
    .Y(_1_)
  );
  sg13g2_nand4_1 _5_ (
    .A(q[2]),
    .B(q[3]),
    .C(q[6]),
    .D(q[7]),
    .Y(_2_)
  );
  sg13g2_inv_1 _6_ (
    .A(stop),
    .Y(_3_)
  );
  sg13g2_o21ai_1 _7_ (
    .A1(_1_),
    .A2(_2_),
    .B1(_3_),
    .Y(_0_)
  );
  sg13g2_and2_1 count_gate (
    .A(clk),
    .B(hold_n),
    .X(gated_clk)
  );
  sg13g2_dfrbp_1 \ripple[1].stage  (
    .CLK(\count_n[0] ),
    .D(\count_n[1] ),
    .Q(q[1]),
    .Q_N(\count_n[1] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[2].stage  (
    .CLK(\count_n[1] ),
    .D(\count_n[2] ),
    .Q(q[2]),
    .Q_N(\count_n[2] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[3].stage  (
    .CLK(\count_n[2] ),
    .D(\count_n[3] ),
    .Q(q[3]),
    .Q_N(\count_n[3] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[4].stage  (
    .CLK(\count_n[3] ),
    .D(\count_n[4] ),
    .Q(q[4]),
    .Q_N(\count_n[4] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[5].stage  (
    .CLK(\count_n[4] ),
    .D(\count_n[5] ),
    .Q(q[5]),
    .Q_N(\count_n[5] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[6].stage  (
    .CLK(\count_n[5] ),
    .D(\count_n[6] ),
    .Q(q[6]),
    .Q_N(\count_n[6] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \ripple[7].stage  (
    .CLK(\count_n[6] ),
    .D(\count_n[7] ),
    .Q(q[7]),
    .Q_N(\count_n[7] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 stage0 (
    .CLK(gated_clk),
    .D(\count_n[0] ),
    .Q(q[0]),
    .Q_N(\count_n[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 sync (
    .CLK(sync_clk),
    .D(_0_),
    .Q(hold),
    .Q_N(hold_n),
    .RESET_B(rst_n)
  );
  sg13g2_nor2_1 sync_gate (
    .A(clk),
    .B(hold),
    .Y(sync_clk)
  );
endmodule
