// Mural scan flop reference (tests/signoff/yosys_latch.sh): what SDFHx2_ASAP7_75t_R does by
// its Liberty ff group, ff (IQN,IQNN) { clocked_on : "CLK"; next_state :
// "(!D * !SE) + (!D * !SI) + (SE * !SI)"; }, QN = IQN: on the rising clock edge QN takes the
// inverse of the scan mux, SI when SE is high, D when it is low. Compared with
// tests/cases/sdfh_cell.v (one SDFHx2 instance) by yosys/equiv_seq.tcl.
module sdfh (clk, d, se, si, qn);
  input  clk;
  input  d;
  input  se;
  input  si;
  output reg qn;

  always @(posedge clk)
    qn <= ~(se ? si : d);
endmodule
