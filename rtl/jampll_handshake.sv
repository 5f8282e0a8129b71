// jampll_handshake: bus hand-over between two clocks
`timescale 1ns / 1ps
module jampll_handshake #(
  parameter int           W    = 8,
  parameter logic [W-1:0] INIT = '0
) (
  input  logic         src_clk,
  input  logic         src_rst_n,
  input  logic         send,       // taken when not busy
  input  logic [W-1:0] src_data,
  output logic [W-1:0] sent,       // the value last taken
  output logic         busy,
  input  logic         dst_clk,
  input  logic         dst_rst_n,
  output logic [W-1:0] dst_data,
  output logic         dst_new     // one dst_clk cycle, as dst_data takes a new value
);
  logic req, req_s, req_d, ack_s;

  // source: sent stays still from the toggle of req until its acknowledge returns
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      sent <= INIT;
      req  <= 1'b0;
    end else if (send && !busy) begin
      sent <= src_data;
      req  <= ~req;
    end
  end
  assign busy = req ^ ack_s;
  jampll_sync #(.W(1)) u_ack (.clk(src_clk), .rst_n(src_rst_n), .d(req_d), .q(ack_s));

  // destination: sent is read two dst_clk cycles after req toggled
  jampll_sync #(.W(1)) u_req (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_s));
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      req_d    <= 1'b0;
      dst_data <= INIT;
      dst_new  <= 1'b0;
    end else begin
      req_d   <= req_s;
      dst_new <= req_s ^ req_d;
      if (req_s ^ req_d) dst_data <= sent;
    end
  end
endmodule
