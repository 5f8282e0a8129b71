// jampll_rstsync: reset synchroniser
`timescale 1ns / 1ps
module jampll_rstsync (
  input  logic clk,
  input  logic presetn,
  output logic rst_n      // asserted with presetn, released on the second rising edge of clk after it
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
