// jampll_rstsync: the reset of one clock domain. presetn asserts it at once (asynchronously); it is
// released two rising edges of clk after presetn rises, so that no flop of the domain leaves reset
// near its clock edge. While clk does not run, the domain stays in reset.
`timescale 1ns / 1ps
module jampll_rstsync (
  input  logic clk,
  input  logic presetn,
  output logic rst_n
);
  logic s1;
  always_ff @(posedge clk or negedge presetn) begin
    if (!presetn) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
  end
endmodule
