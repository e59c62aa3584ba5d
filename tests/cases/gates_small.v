module top(a, clk, y, q);
  input a;
  wire a;
  input clk;
  wire clk;
  output y;
  wire y;
  output q;
  wire q;
  wire [1:0] n;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(n[0])
  );
  sg13g2_nand2_1 _2_ (
    .A(n[0]),
    .B(_0_),
    .Y(n[1])
  );
  sg13g2_tiehi _3_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbp_1 _4_ (
    .CLK(clk),
    .D(n[1]),
    .RESET_B(_0_),
    .Q(q),
    .Q_N()
  );
  assign y = n[1];
endmodule
