// One SDFHx2_ASAP7_75t_R, the gate side of the scan flop check against tests/cases/sdfh_rtl.v.
module sdfh (clk, d, se, si, qn);
  input  clk;
  input  d;
  input  se;
  input  si;
  output qn;

  SDFHx2_ASAP7_75t_R s1 (.CLK(clk), .D(d), .SE(se), .SI(si), .QN(qn));
endmodule
