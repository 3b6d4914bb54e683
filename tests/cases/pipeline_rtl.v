// Behavioural equivalent of pipeline.v (for Yosys mapping):
// q is ~d delayed by three rising clock edges.
module pipeline (clk, d, q);
  input  clk;
  input  d;
  output q;

  reg s1, s2, s3;
  always @(posedge clk) begin
    s1 <= ~d;
    s2 <= ~s1;
    s3 <= ~s2;
  end
  assign q = s3;
endmodule
