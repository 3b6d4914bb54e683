// Mural latch test path (sta/latch_borrow.tcl): a launching DFFHQNx1, a positive latch
// (DHLx1, transparent while CLK is high) and a negative latch (DLLx1, transparent while
// CLK is low) back to back, and a capturing DFFHQNx1, with a little logic between stages:
//   r1 (rising) -> u1_1..u1_3 INV -> l1 DHLx1 -> u2_1 NAND2 (B = en), u2_2, u2_3 INV
//     -> l2 DLLx1 -> u3_1 INV -> r2 (rising)
// All on one clock of period T: r1 launches at 0, l1 opens then and closes at T/2, l2 opens
// at T/2 and closes at T, r2 captures at T. The logic before l2 is long enough that the data
// reaches l2 after T/2 at the test's period (l2 borrows), the logic after it short enough that
// r2 still meets setup (see sta/latch_borrow.tcl for the window).
// Function (only timing is checked): r1.QN <= !d; l1 passes !r1.QN (three inverters); l2 passes
// !(l1.Q & en) (NAND2 and two inverters); r2.QN <= l2.Q (an inverter, and QN stores !D).
// Net naming: nK_0 = output of the K-th storage element (r1, l1, l2), nK_i = output of the i-th
// gate after it; the SDC loads every nK_* net.
module latch_path (clk, d, en, q);
  input  clk;
  input  d;
  input  en;
  output q;

  wire n1_0, n1_1, n1_2, n1_3, n2_0, n2_1, n2_2, n2_3, n3_0, n3_1;

  DFFHQNx1_ASAP7_75t_R  r1 (.CLK(clk), .D(d), .QN(n1_0));
  INVx1_ASAP7_75t_R     u1_1 (.A(n1_0), .Y(n1_1));
  INVx1_ASAP7_75t_R     u1_2 (.A(n1_1), .Y(n1_2));
  INVx1_ASAP7_75t_R     u1_3 (.A(n1_2), .Y(n1_3));
  DHLx1_ASAP7_75t_R     l1 (.CLK(clk), .D(n1_3), .Q(n2_0));
  NAND2xp33_ASAP7_75t_R u2_1 (.A(n2_0), .B(en), .Y(n2_1));
  INVx1_ASAP7_75t_R     u2_2 (.A(n2_1), .Y(n2_2));
  INVx1_ASAP7_75t_R     u2_3 (.A(n2_2), .Y(n2_3));
  DLLx1_ASAP7_75t_R     l2 (.CLK(clk), .D(n2_3), .Q(n3_0));
  INVx1_ASAP7_75t_R     u3_1 (.A(n3_0), .Y(n3_1));
  DFFHQNx1_ASAP7_75t_R  r2 (.CLK(clk), .D(n3_1), .QN(q));
endmodule
