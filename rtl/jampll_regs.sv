// jampll_regs: the controller's APB3 register block (pclk domain). Zero-wait slave: pready is always 1,
// and pslverr marks a refused access in its access phase.
//   CTRL   (rw) bit 0 enable, 1 power-down, 2 band override, 3 relock (write 1 asks for a relock; reads 0)
//   RATIO  (rw) bits 1:0 p1p0 (N = 16, 20, 24); a write of 11 is refused with pslverr and the old ratio kept
//   BAND   (rw) bits 2:0 the override band, used while CTRL's band override is set
//   STATUS (r, w1c bit 3) 0 lock, 1 ref_lost, 2 cal_fail, 3 loss of lock (sticky), 6:4 band in use
//   STATE  (r)  bits 3:0 the sequencer's state
// Any other address, and a write to STATE, is refused with pslverr (reads of an unknown address give 0).
// The configuration goes to the reference domain as levels, with a toggle for every accepted write and
// one for every relock request; the reference domain accepts the bus only when two samples agree.
`timescale 1ns / 1ps
module jampll_regs
  import jampll_pkg::*;
(
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  // configuration, to the reference domain
  output logic       cfg_en,
  output logic       cfg_pd,
  output logic       cfg_ovr,
  output logic [2:0] cfg_band,
  output logic [1:0] cfg_ratio,
  output logic       cfg_wr_tgl,      // flips on every accepted write of CTRL, RATIO or BAND
  output logic       cfg_relock_tgl,  // flips on every write of CTRL with bit 3 set
  // status, already synchronised into pclk by the caller
  input  logic       st_lock,
  input  logic       st_ref_lost,
  input  logic       st_cal_fail,
  input  logic [2:0] st_band,
  input  logic [3:0] st_state,
  input  logic       st_lol_tgl       // flips on every loss of lock in the reference domain
);
  localparam logic [3:0] A_CTRL   = 4'(ADDR_CTRL);
  localparam logic [3:0] A_RATIO  = 4'(ADDR_RATIO);
  localparam logic [3:0] A_BAND   = 4'(ADDR_BAND);
  localparam logic [3:0] A_STATUS = 4'(ADDR_STATUS);
  localparam logic [3:0] A_STATE  = 4'(ADDR_STATE);

  logic access, wr;
  logic known, refused;
  logic lol_sticky, lol_seen;

  assign access = psel & penable;
  assign wr     = access & pwrite;
  assign known  = (paddr == A_CTRL) | (paddr == A_RATIO) | (paddr == A_BAND) |
                  (paddr == A_STATUS) | (paddr == A_STATE);
  assign refused = !known
                 | (pwrite & (paddr == A_STATE))
                 | (pwrite & (paddr == A_RATIO) & (pwdata[1:0] == 2'(RATIO_REFUSED)));

  assign pready  = 1'b1;
  assign pslverr = access & refused;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      cfg_en         <= 1'b0;
      cfg_pd         <= 1'b0;
      cfg_ovr        <= 1'b0;
      cfg_band       <= 3'd0;
      cfg_ratio      <= 2'(RATIO_RESET);
      cfg_wr_tgl     <= 1'b0;
      cfg_relock_tgl <= 1'b0;
      lol_sticky     <= 1'b0;
      lol_seen       <= 1'b0;
    end else begin
      lol_seen <= st_lol_tgl;
      if (wr && !refused) begin
        case (paddr)
          A_CTRL: begin
            cfg_en  <= pwdata[0];
            cfg_pd  <= pwdata[1];
            cfg_ovr <= pwdata[2];
            if (pwdata[3]) cfg_relock_tgl <= ~cfg_relock_tgl;
            cfg_wr_tgl <= ~cfg_wr_tgl;
          end
          A_RATIO: begin
            cfg_ratio  <= pwdata[1:0];
            cfg_wr_tgl <= ~cfg_wr_tgl;
          end
          A_BAND: begin
            cfg_band   <= pwdata[2:0];
            cfg_wr_tgl <= ~cfg_wr_tgl;
          end
          default: ;
        endcase
      end
      // loss of lock: set by a new event, cleared by writing 1 to STATUS bit 3 (an event wins)
      if (st_lol_tgl != lol_seen)
        lol_sticky <= 1'b1;
      else if (wr && !refused && (paddr == A_STATUS) && pwdata[3])
        lol_sticky <= 1'b0;
    end
  end

  always_comb begin
    prdata = 8'h00;
    if (access && !pwrite) begin
      case (paddr)
        A_CTRL:   prdata = {5'b0, cfg_ovr, cfg_pd, cfg_en};
        A_RATIO:  prdata = {6'b0, cfg_ratio};
        A_BAND:   prdata = {5'b0, cfg_band};
        A_STATUS: prdata = {1'b0, st_band, lol_sticky, st_cal_fail, st_ref_lost, st_lock};
        A_STATE:  prdata = {4'b0, st_state};
        default:  prdata = 8'h00;
      endcase
    end
  end
endmodule
