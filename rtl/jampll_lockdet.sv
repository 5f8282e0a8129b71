// jampll_lockdet: divider-period counter read in the reference domain
`timescale 1ns / 1ps
module jampll_lockdet
  import jampll_pkg::*;
(
  input  logic                          div,
  input  logic                          rst_div_n,   // div-domain reset
  input  logic                          ref_clk,
  input  logic                          rst_ref_n,   // reference-domain reset
  output logic [LOCKDET_COUNT_BITS-1:0] cnt          // divider periods counted, binary, reference domain
);
  localparam int W = LOCKDET_COUNT_BITS;

  logic [W-1:0] bin_q, gray_q;   // div domain: binary count and its Gray code, both flops
  logic [W-1:0] s1, s2;          // reference domain, on ref's falling edge: in lock, half a period from a change

  function automatic logic [W-1:0] to_gray(input logic [W-1:0] b);
    return b ^ (b >> 1);
  endfunction

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_q + 1'b1;
      gray_q <= to_gray(bin_q + 1'b1);
    end
  end

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      s1 <= '0;
      s2 <= '0;
    end else begin
      s1 <= gray_q;
      s2 <= s1;
    end
  end

  // Gray to binary
  function automatic logic [W-1:0] to_bin(input logic [W-1:0] g);
    logic [W-1:0] b;
    b[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  // Register the decoded count on ref's rising edge: the sequencer's count arithmetic then has a whole
  // reference cycle, and both readings of every window move by the same cycle.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) cnt <= '0;
    else            cnt <= to_bin(s2);
  end
endmodule
