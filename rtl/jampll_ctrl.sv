// jampll_ctrl: the controller of the jampll macro. Three clocks: ref_clk (50 MHz), div (the divided
// clock) and pclk (the APB3 bus). regs (pclk) . seq and lockdet (ref) . refloss (div) . a two-flop
// synchroniser on every crossing. Outputs to the analog core: bias_en ring_en byp b0 b1 b2 p0 p1
// hold preset pfd_rst div_rstn gate_en; inputs from it: div, vlo, vhi.
// hold is the sequencer's hold OR-ed with refloss's latched override (two flops, no other logic).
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
  // ---------------- resets of the reference domain (the div domain's is inside refloss)
  logic rst_ref_n, rst_div_n;
  jampll_rstsync u_rst_ref (.clk(ref_clk), .presetn(presetn), .rst_n(rst_ref_n));

  // ---------------- register block (pclk)
  logic       cfg_en, cfg_pd, cfg_ovr, cfg_wr_tgl, cfg_relock_tgl;
  logic [2:0] cfg_band;
  logic [1:0] cfg_ratio;
  logic       pst_lock, pst_ref_lost, pst_lol_tgl;
  logic [7:0] pst_bus;      // cal_fail, band[2:0], state[3:0], accepted when two samples agree

  // ---------------- reference domain
  logic [8:0] cfg_s;
  logic       vlo_s, vhi_s, gate_shut_s, lost_s;
  logic [LOCKDET_COUNT_BITS-1:0] cnt;
  logic       gate_req, lock_req, armed, ack, cal_fail, lol_tgl, seq_hold;
  logic [2:0] band;
  logic [1:0] p;
  logic [3:0] state;
  logic       ref_tgl;

  // ---------------- div domain
  logic ovr, gate_shut;

  jampll_regs u_regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .cfg_en, .cfg_pd, .cfg_ovr, .cfg_band, .cfg_ratio, .cfg_wr_tgl, .cfg_relock_tgl,
    .st_lock(pst_lock), .st_ref_lost(pst_ref_lost), .st_cal_fail(pst_bus[7]),
    .st_band(pst_bus[6:4]), .st_state(pst_bus[3:0]), .st_lol_tgl(pst_lol_tgl)
  );

  // pclk -> ref: the configuration as levels (seq takes the bus when two samples agree)
  jampll_sync #(.W(9)) u_sync_cfg (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .d({cfg_en & ~cfg_pd, cfg_ovr, cfg_band, cfg_ratio, cfg_wr_tgl, cfg_relock_tgl}),
    .q(cfg_s)
  );
  // macro -> ref: the window comparators (no clock)
  jampll_sync #(.W(2)) u_sync_rail (.clk(ref_clk), .rst_n(rst_ref_n), .d({vlo, vhi}), .q({vlo_s, vhi_s}));
  // div -> ref: gate closed long enough, and refloss's latch
  jampll_sync #(.W(2)) u_sync_div2ref (
    .clk(ref_clk), .rst_n(rst_ref_n), .d({gate_shut, ovr | ref_lost}), .q({gate_shut_s, lost_s})
  );

  // the flop that ref toggles, for refloss
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) ref_tgl <= 1'b0;
    else            ref_tgl <= ~ref_tgl;
  end

  jampll_lockdet u_lockdet (
    .div, .rst_div_n, .ref_clk, .rst_ref_n, .cnt
  );

  jampll_seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .cfg_run(cfg_s[8]), .cfg_ovr(cfg_s[7]), .cfg_band(cfg_s[6:4]), .cfg_ratio(cfg_s[3:2]),
    .cfg_wr_tgl(cfg_s[1]), .cfg_relock_tgl(cfg_s[0]),
    .vlo_s, .vhi_s, .cnt, .gate_shut_s, .lost_s,
    .bias_en, .ring_en, .byp, .band, .p, .hold(seq_hold), .preset, .pfd_rst, .div_rstn,
    .gate_req, .lock_req, .armed, .ack, .cal_fail, .lol_tgl, .state
  );

  jampll_refloss u_refloss (
    .div, .presetn, .ref_tgl, .armed, .ack, .gate_req, .lock_req,
    .rst_div_n, .ovr, .ref_lost, .gate_en, .lock, .gate_shut
  );

  // ---------------- ref, div -> pclk: status
  logic [7:0] st_s, st_prev;
  jampll_sync #(.W(3)) u_sync_st1 (
    .clk(pclk), .rst_n(presetn), .d({lock, ref_lost, lol_tgl}), .q({pst_lock, pst_ref_lost, pst_lol_tgl})
  );
  jampll_sync #(.W(8)) u_sync_st2 (
    .clk(pclk), .rst_n(presetn), .d({cal_fail, band, state}), .q(st_s)
  );
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      st_prev <= 8'h00;
      pst_bus <= 8'h00;
    end else begin
      st_prev <= st_s;
      if (st_s == st_prev) pst_bus <= st_s;
    end
  end

  // ---------------- outputs
  assign hold = seq_hold | ovr;
  assign {b2, b1, b0} = band;
  assign {p1, p0} = p;
endmodule
