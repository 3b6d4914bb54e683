// Mural test pipeline: three ASAP7 DFFHQNx1 registers with 4-inverter chains
// between them.  DFFHQNx1 stores !D on QN, so:
//   r1.QN <= ~d;  r2.QN <= ~r1.QN;  r3.QN <= ~r2.QN;  q = r3.QN
// i.e. q is ~d delayed by three clock cycles (see pipeline_rtl.v).
// Net naming: nK_0 = rK.QN, nK_i = output of inverter uK_i, nK_4 drives r(K+1).D.
module pipeline (clk, d, q);
  input  clk;
  input  d;
  output q;

  wire n1_0, n1_1, n1_2, n1_3, n1_4;
  wire n2_0, n2_1, n2_2, n2_3, n2_4;

  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(d),    .QN(n1_0));
  INVx1_ASAP7_75t_R    u1_1 (.A(n1_0), .Y(n1_1));
  INVx1_ASAP7_75t_R    u1_2 (.A(n1_1), .Y(n1_2));
  INVx1_ASAP7_75t_R    u1_3 (.A(n1_2), .Y(n1_3));
  INVx1_ASAP7_75t_R    u1_4 (.A(n1_3), .Y(n1_4));

  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(n1_4), .QN(n2_0));
  INVx1_ASAP7_75t_R    u2_1 (.A(n2_0), .Y(n2_1));
  INVx1_ASAP7_75t_R    u2_2 (.A(n2_1), .Y(n2_2));
  INVx1_ASAP7_75t_R    u2_3 (.A(n2_2), .Y(n2_3));
  INVx1_ASAP7_75t_R    u2_4 (.A(n2_3), .Y(n2_4));

  DFFHQNx1_ASAP7_75t_R r3 (.CLK(clk), .D(n2_4), .QN(q));
endmodule
