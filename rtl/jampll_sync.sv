// jampll_sync: two-flop synchroniser into the domain of clk (rising edge), one per crossing bit.
// Used only for levels that are stable for several cycles of clk, or for toggles; a multi-bit bus
// that crosses here is accepted by its receiver only when two samples in a row agree.
`timescale 1ns / 1ps
module jampll_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,    // the receiving domain's reset (asynchronous assertion)
  input  logic [W-1:0] d,        // from another clock domain, or from no clock (vlo, vhi)
  output logic [W-1:0] q
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
