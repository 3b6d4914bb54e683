// Mural latch mapping test (yosys/map_latch.tcl): a positive and a negative level-sensitive
// latch, which synth turns into $_DLATCH_P_ and $_DLATCH_N_ and dfflibmap maps onto the
// written library's DHLx1 (latch enable "CLK") and DLLx1 (enable "!CLK"); a little logic
// around them for abc -liberty. As in tests/cases/latch_path.v, the positive latch feeds the
// negative one:  p = !(a & b) while en is high, n = p | !c while en is low,  y = !n.
module latch_rtl (en, a, b, c, p, y);
  input  en;
  input  a;
  input  b;
  input  c;
  output reg p;
  output y;
  reg n;

  always @*
    if (en) p = ~(a & b);
  always @*
    if (!en) n = p | ~c;
  assign y = ~n;
endmodule
