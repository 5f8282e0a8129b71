// jampll_ctrl: jampll controller top
`timescale 1ns / 1ps
module jampll_ctrl
  import jampll_pkg::*;
(
  // reference and macro
  input  logic       ref_clk,
  input  logic       div,
  input  logic       vlo,
  input  logic       vhi,
  output logic       bias_en,
  output logic       ring_en,
  output logic       byp,
  output logic       b0,
  output logic       b1,
  output logic       b2,
  output logic       p0,
  output logic       p1,
  output logic       hold,
  output logic       preset,
  output logic       pfd_rst,
  output logic       div_rstn,
  output logic       gate_en,
  output logic       lock,
  output logic       ref_lost,
  // APB3
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr
);
  localparam logic [7:0] STATUS_INIT = {1'b0, 3'(SAR_FIRST_BAND), 4'(ST_OFF)};

  // reference-domain reset (the div domain's is inside refloss)
  logic rst_ref_n, rst_div_n;
  jampll_rstsync u_rst_ref (.clk(ref_clk), .presetn(presetn), .rst_n(rst_ref_n));

  // register block (pclk)
  logic       cfg_en, cfg_pd, cfg_ovr, cfg_relock, cfg_send, cfg_busy;
  logic [2:0] cfg_band;
  logic [1:0] cfg_ratio;
  logic       pst_lock, pst_ref_lost, pst_lol_tgl;
  logic [7:0] pst_bus;      // cal_fail, band, state

  jampll_regs u_regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .cfg_en, .cfg_pd, .cfg_ovr, .cfg_band, .cfg_ratio, .cfg_relock, .cfg_send, .cfg_busy,
    .st_lock(pst_lock), .st_ref_lost(pst_ref_lost), .st_cal_fail(pst_bus[7]),
    .st_band(pst_bus[6:4]), .st_state(pst_bus[3:0]), .st_lol_tgl(pst_lol_tgl)
  );

  // Both buses cross by request and acknowledge, so pclk may run at any frequency. A write reaches
  // the sequencer 1 pclk and 3 to 4 ref cycles after its access, a round trip later if one is in flight.
  logic [7:0] cfg_s, st_sent;
  logic       cfg_new;
  jampll_handshake #(.W(8), .INIT({1'b0, 1'b0, 3'd0, 2'(RATIO_RESET), 1'b0})) u_cfg (
    .src_clk(pclk), .src_rst_n(presetn), .send(cfg_send),
    .src_data({cfg_en & ~cfg_pd, cfg_ovr, cfg_band, cfg_ratio, cfg_relock}),
    .sent(), .busy(cfg_busy),
    .dst_clk(ref_clk), .dst_rst_n(rst_ref_n), .dst_data(cfg_s), .dst_new(cfg_new)
  );

  // reference domain
  logic       vlo_s, vhi_s, gate_shut_s, lost_s;
  logic [LOCKDET_COUNT_BITS-1:0] cnt;
  logic       gate_req, lock_req, ack, cal_fail, lol_tgl, seq_hold;
  logic [2:0] band;
  logic [1:0] p;
  logic [3:0] state;
  logic [2:0] ref_bin, ref_gray;

  // window comparators (no clock)
  jampll_sync #(.W(2)) u_sync_rail (.clk(ref_clk), .rst_n(rst_ref_n), .d({vlo, vhi}), .q({vlo_s, vhi_s}));

  // div -> ref: gate closed long enough
  logic ovr, gate_shut;
  jampll_sync #(.W(1)) u_sync_shut (.clk(ref_clk), .rst_n(rst_ref_n), .d(gate_shut), .q(gate_shut_s));

  // div -> ref: refloss's latch, on ref's falling edge like lockdet's count. After a stop the
  // sequencer then sees the loss no later than a count that spans the stop, whichever level ref
  // stopped at.
  logic lost_s1;
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lost_s1 <= 1'b0;
      lost_s  <= 1'b0;
    end else begin
      lost_s1 <= ovr | ref_lost;
      lost_s  <= lost_s1;
    end
  end

  // Gray count of ref cycles, for refloss (flops straight to the other domain)
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin + 3'd1;
      ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
    end
  end

  jampll_lockdet u_lockdet (
    .div, .rst_div_n, .ref_clk, .rst_ref_n, .cnt
  );

  jampll_seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .cfg_new, .cfg_run(cfg_s[7]), .cfg_ovr(cfg_s[6]), .cfg_band(cfg_s[5:3]), .cfg_ratio(cfg_s[2:1]),
    .cfg_relock(cfg_s[0]),
    .vlo_s, .vhi_s, .cnt, .gate_shut_s, .lost_s,
    .bias_en, .ring_en, .byp, .band, .p, .hold(seq_hold), .preset, .pfd_rst, .div_rstn,
    .gate_req, .lock_req, .ack, .cal_fail, .lol_tgl, .state
  );

  jampll_refloss u_refloss (
    .div, .presetn, .div_rstn, .ref_gray, .ack, .gate_req, .lock_req,
    .rst_div_n, .ovr, .ref_lost, .gate_en, .lock, .gate_shut
  );

  // ref, div -> pclk: status
  jampll_sync #(.W(3)) u_sync_st (
    .clk(pclk), .rst_n(presetn), .d({lock, ref_lost, lol_tgl}), .q({pst_lock, pst_ref_lost, pst_lol_tgl})
  );
  jampll_handshake #(.W(8), .INIT(STATUS_INIT)) u_status (
    .src_clk(ref_clk), .src_rst_n(rst_ref_n), .send({cal_fail, band, state} != st_sent),
    .src_data({cal_fail, band, state}), .sent(st_sent), .busy(),
    .dst_clk(pclk), .dst_rst_n(presetn), .dst_data(pst_bus), .dst_new()
  );

  // outputs: hold is two flops OR-ed, no other logic
  assign hold = seq_hold | ovr;
  assign {b2, b1, b0} = band;
  assign {p1, p0} = p;
endmodule
