// jampll_regs: APB3 register block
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
  // configuration, handed to the reference domain
  output logic       cfg_en,
  output logic       cfg_pd,
  output logic       cfg_ovr,
  output logic [2:0] cfg_band,
  output logic [1:0] cfg_ratio,
  output logic       cfg_relock,      // a relock asked for since the last hand-over
  output logic       cfg_send,        // a write since the last hand-over
  input  logic       cfg_busy,
  // status, already in pclk
  input  logic       st_lock,
  input  logic       st_ref_lost,
  input  logic       st_cal_fail,
  input  logic [2:0] st_band,
  input  logic [3:0] st_state,
  input  logic       st_lol_tgl       // flips on every loss of lock
);
  localparam logic [3:0] A_CTRL   = 4'(ADDR_CTRL);
  localparam logic [3:0] A_RATIO  = 4'(ADDR_RATIO);
  localparam logic [3:0] A_BAND   = 4'(ADDR_BAND);
  localparam logic [3:0] A_STATUS = 4'(ADDR_STATUS);
  localparam logic [3:0] A_STATE  = 4'(ADDR_STATE);

  logic access, wr, known, refused, written, taken;
  logic lol_sticky, lol_seen;

  assign access  = psel & penable;
  assign wr      = access & pwrite;
  assign known   = (paddr == A_CTRL) | (paddr == A_RATIO) | (paddr == A_BAND) |
                   (paddr == A_STATUS) | (paddr == A_STATE);
  assign refused = !known
                 | (pwrite & (paddr == A_STATE))
                 | (pwrite & (paddr == A_RATIO) & (pwdata[1:0] == 2'(RATIO_REFUSED)));
  assign written = wr & !refused & ((paddr == A_CTRL) | (paddr == A_RATIO) | (paddr == A_BAND));
  assign taken   = cfg_send & !cfg_busy;

  assign pready  = 1'b1;
  assign pslverr = access & refused;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      cfg_en     <= 1'b0;
      cfg_pd     <= 1'b0;
      cfg_ovr    <= 1'b0;
      cfg_band   <= 3'd0;
      cfg_ratio  <= 2'(RATIO_RESET);
      cfg_relock <= 1'b0;
      cfg_send   <= 1'b0;
      lol_sticky <= 1'b0;
      lol_seen   <= 1'b0;
    end else begin
      lol_seen <= st_lol_tgl;

      // registers
      if (written) begin
        case (paddr)
          A_CTRL: begin
            cfg_en  <= pwdata[0];
            cfg_pd  <= pwdata[1];
            cfg_ovr <= pwdata[2];
          end
          A_RATIO: cfg_ratio <= pwdata[1:0];
          A_BAND:  cfg_band  <= pwdata[2:0];
          default: ;
        endcase
      end

      // events pending for the next hand-over (a write in the cycle of a hand-over waits for the next)
      if (written)    cfg_send <= 1'b1;
      else if (taken) cfg_send <= 1'b0;
      if (written && (paddr == A_CTRL) && pwdata[3]) cfg_relock <= 1'b1;
      else if (taken)                                 cfg_relock <= 1'b0;

      // loss of lock: set by a new event, cleared by writing 1 to STATUS bit 3 (an event wins)
      if (st_lol_tgl != lol_seen)
        lol_sticky <= 1'b1;
      else if (wr && !refused && (paddr == A_STATUS) && pwdata[3])
        lol_sticky <= 1'b0;
    end
  end

  // read data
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
