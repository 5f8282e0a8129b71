// jampll_seq: start-up and relock sequencer (reference domain)
`timescale 1ns / 1ps
module jampll_seq
  import jampll_pkg::*;
(
  input  logic                          clk,        // ref_clk
  input  logic                          rst_n,      // reference-domain reset
  // configuration, handed over from pclk: valid with cfg_new
  input  logic                          cfg_new,
  input  logic                          cfg_run,    // enable and not power-down
  input  logic                          cfg_ovr,
  input  logic [2:0]                    cfg_band,
  input  logic [1:0]                    cfg_ratio,
  input  logic                          cfg_relock,
  // from the macro and the other domains, synchronised
  input  logic                          vlo_s,
  input  logic                          vhi_s,
  input  logic [LOCKDET_COUNT_BITS-1:0] cnt,        // lockdet: divider periods, binary
  input  logic                          gate_shut_s,
  input  logic                          lost_s,     // refloss: override or flag latched
  // to the macro
  output logic                          bias_en,
  output logic                          ring_en,
  output logic                          byp,
  output logic [2:0]                    band,
  output logic [1:0]                    p,
  output logic                          hold,
  output logic                          preset,
  output logic                          pfd_rst,
  output logic                          div_rstn,
  // to the div domain
  output logic                          gate_req,
  output logic                          lock_req,
  output logic                          ack,
  // to the register block
  output logic                          cal_fail,
  output logic                          lol_tgl,
  output logic [3:0]                    state
);
  localparam int CW = LOCKDET_COUNT_BITS;
  localparam int TW = $clog2(ACQUIRE_TIMEOUT_CYCLES + BIAS_WAIT_CYCLES + PRESET_WAIT_CYCLES +
                             PICK_COUNT_CYCLES + STOP_TIMEOUT_CYCLES + 1);
  localparam int RW = $clog2(RAIL_CYCLES + 1);
  localparam int NW = $clog2(ACQUIRE_TRIES + LOCK_WINDOWS + 1);

  localparam logic [3:0] S_OFF     = 4'(ST_OFF);
  localparam logic [3:0] S_BIAS    = 4'(ST_BIAS);
  localparam logic [3:0] S_SEARCH  = 4'(ST_SEARCH);
  localparam logic [3:0] S_PICK    = 4'(ST_PICK);
  localparam logic [3:0] S_CLOSE   = 4'(ST_CLOSE);
  localparam logic [3:0] S_ACQUIRE = 4'(ST_ACQUIRE);
  localparam logic [3:0] S_LOCKED  = 4'(ST_LOCKED);
  localparam logic [3:0] S_CALFAIL = 4'(ST_CAL_FAIL);
  localparam logic [3:0] S_STOP    = 4'(ST_STOP);
  localparam logic [3:0] S_PRESET  = 4'(ST_PRESET);
  localparam logic [3:0] S_SHUT    = 4'(ST_SHUT);

  localparam logic [2:0] BAND_FIRST = 3'(SAR_FIRST_BAND);
  localparam logic [2:0] BAND_TOP   = 3'b111;

  // configuration in use: run, ovr, band, ratio
  localparam int FW = 7;
  localparam logic [FW-1:0] CFG_INIT = {1'b0, 1'b0, 3'd0, 2'(RATIO_RESET)};
  logic [FW-1:0] cfg_in, cfg_cur, cfg_cur_n;
  assign cfg_in = {cfg_run, cfg_ovr, cfg_band, cfg_ratio};

  // state
  logic [3:0]    st, st_n;
  logic [1:0]    step, step_n;
  logic [TW-1:0] tmr, tmr_n, acq, acq_n;
  logic [1:0]    sar_bit, sar_bit_n;
  logic [2:0]    band_r, band_r_n, band_c, band_c_n;
  logic [CW-1:0] base, base_n, cnt_a, cnt_a_n;
  logic [NW-1:0] good, good_n, tries, tries_n;
  logic [RW-1:0] rail, rail_n;
  logic [1:0]    p_r, p_r_n;
  logic          stop_off, stop_off_n;
  // registered outputs
  logic bias_en_n, ring_en_n, byp_n, hold_n, preset_n, pfd_rst_n, div_rstn_n;
  logic gate_n, lock_n, cal_fail_n, lol_tgl_n;

  // configuration events: every hand-over is a register write
  logic run_now, ovr_now, wr_evt, relock_evt;
  logic [2:0] band_now;
  logic [1:0] ratio_now;
  assign cfg_cur_n = cfg_new ? cfg_in : cfg_cur;
  assign run_now   = cfg_cur_n[6];
  assign ovr_now   = cfg_cur_n[5];
  assign band_now  = cfg_cur_n[4:2];
  assign ratio_now = cfg_cur_n[1:0];
  assign wr_evt    = cfg_new;
  assign relock_evt = cfg_new && (cfg_relock ||                               // CTRL relock
                                  (cfg_in[1:0] != cfg_cur[1:0]) ||          // new ratio
                                  (cfg_in[5] != cfg_cur[5]) ||              // override on or off
                                  (cfg_in[5] && (cfg_in[4:2] != cfg_cur[4:2])));  // new override band

  // counts over whole reference cycles
  logic [CW-1:0] delta;
  assign delta = cnt - base;

  function automatic logic [CW-1:0] absdiff(input logic [CW-1:0] a, input int b);
    logic [CW-1:0] bb;
    bb = CW'(b);
    return (a >= bb) ? (a - bb) : (bb - a);
  endfunction

  // CHECK's tolerance at the ratio in use. CHECK_TOL_COUNTS is the N = 16 figure; at a higher ratio the
  // band that reaches the target is a faster one, whose reach (as a share of its frequency, which is what
  // a count of PICK_COUNT_CYCLES measures) is smaller, so the tolerance scales as 16/N = 4/P. A ring too
  // slow for the ratio is then refused by CHECK instead of by three acquisition time-outs (R1).
  logic [CW-1:0] check_tol;
  always_comb begin
    case (p_r)
      2'd0:    check_tol = CW'(CHECK_TOL_COUNTS);               // N = 16
      2'd1:    check_tol = CW'((CHECK_TOL_COUNTS * 4) / 5);     // N = 20
      default: check_tol = CW'((CHECK_TOL_COUNTS * 4) / 6);     // N = 24
    endcase
  end

  logic rail_now;
  assign rail_now = vlo_s | vhi_s;

  always_comb begin
    st_n = st;  step_n = step;  tmr_n = tmr;  acq_n = acq;  sar_bit_n = sar_bit;
    band_r_n = band_r;  band_c_n = band_c;  base_n = base;  cnt_a_n = cnt_a;
    good_n = good;  tries_n = tries;  rail_n = rail;  p_r_n = p_r;  stop_off_n = stop_off;
    bias_en_n = bias_en;  ring_en_n = ring_en;  byp_n = byp;  hold_n = hold;  preset_n = preset;
    pfd_rst_n = pfd_rst;  div_rstn_n = div_rstn;  gate_n = gate_req;  lock_n = lock_req;
    cal_fail_n = cal_fail;  lol_tgl_n = lol_tgl;

    if (!run_now && (st != S_OFF) && (st != S_SHUT) && !((st == S_STOP) && stop_off)) begin
      // disable or power-down: close the output first
      st_n = S_STOP;  tmr_n = '0;  stop_off_n = 1'b1;  gate_n = 1'b0;  lock_n = 1'b0;
    end else if (run_now && (st == S_OFF)) begin
      st_n = S_BIAS;  tmr_n = '0;  tries_n = '0;  cal_fail_n = 1'b0;
      bias_en_n = 1'b1;  ring_en_n = 1'b1;  byp_n = 1'b1;
      hold_n = 1'b1;  preset_n = 1'b1;  pfd_rst_n = 1'b1;  div_rstn_n = 1'b0;
      band_r_n = BAND_FIRST;  p_r_n = ratio_now;
    end else if (lost_s && ((st == S_ACQUIRE) || (st == S_LOCKED) || ((st == S_CLOSE) && (step != 2'd0)))) begin
      // the reference came back after a loss that refloss latched: CLOSE with band and vctrl kept
      st_n = S_CLOSE;  step_n = 2'd0;  tmr_n = '0;
      gate_n = 1'b0;  lock_n = 1'b0;  hold_n = 1'b1;  pfd_rst_n = 1'b1;  preset_n = 1'b0;
      div_rstn_n = 1'b1;
    end else if (lost_s && (((st == S_SEARCH) && (step != 2'd2)) || (st == S_PICK))) begin
      // a loss during a count: the count spans the stop, so the search starts again
      st_n = S_PRESET;  tmr_n = '0;
      hold_n = 1'b1;  preset_n = 1'b1;  pfd_rst_n = 1'b1;  div_rstn_n = 1'b0;
    end else if ((relock_evt || (wr_evt && (st == S_CALFAIL))) &&
                 (st != S_OFF) && (st != S_SHUT) && (st != S_BIAS) && (st != S_STOP)) begin
      tries_n = '0;  cal_fail_n = 1'b0;  gate_n = 1'b0;  lock_n = 1'b0;
      if ((st == S_ACQUIRE) || (st == S_LOCKED) || (st == S_CLOSE)) begin
        st_n = S_STOP;  tmr_n = '0;  stop_off_n = 1'b0;
      end else begin
        st_n = S_PRESET;  tmr_n = '0;
        hold_n = 1'b1;  preset_n = 1'b1;  pfd_rst_n = 1'b1;  div_rstn_n = 1'b0;
      end
    end else begin
      case (st)
        S_OFF: ;

        S_BIAS: begin
          // the divider is held throughout, so the ratio follows RATIO; BIAS ends only once p has
          // stood one cycle at the ratio in use
          tmr_n = (tmr == TW'(BIAS_WAIT_CYCLES - 1)) ? tmr : tmr + 1'b1;
          p_r_n = ratio_now;
          if (tmr == TW'(BYP_RELEASE_CYCLES - 1)) byp_n = 1'b0;
          if ((tmr == TW'(BIAS_WAIT_CYCLES - 1)) && (p_r == ratio_now)) begin
            byp_n = 1'b0;  tmr_n = '0;  step_n = 2'd0;
            if (ovr_now) begin
              st_n = S_CLOSE;  step_n = 2'd1;  band_r_n = band_now;  preset_n = 1'b0;
            end else begin
              st_n = S_SEARCH;  step_n = lost_s ? 2'd2 : 2'd0;  sar_bit_n = 2'd2;  band_r_n = BAND_FIRST;
              div_rstn_n = 1'b1;
            end
          end
        end

        S_PRESET: begin
          tmr_n = tmr + 1'b1;
          if (tmr == TW'(1)) begin
            p_r_n = ratio_now;                      // the divider has been held since entry
            band_r_n = ovr_now ? band_now : BAND_FIRST;
          end
          if (tmr == TW'(PRESET_WAIT_CYCLES - 1)) begin
            tmr_n = '0;  step_n = 2'd0;
            if (ovr_now) begin
              st_n = S_CLOSE;  step_n = 2'd1;  band_r_n = band_now;  preset_n = 1'b0;
            end else begin
              st_n = S_SEARCH;  step_n = lost_s ? 2'd2 : 2'd0;  sar_bit_n = 2'd2;  band_r_n = BAND_FIRST;
              div_rstn_n = 1'b1;
            end
          end
        end

        S_SEARCH: begin
          tmr_n = tmr + 1'b1;
          if (step == 2'd2) begin
            // a loss latched before the divider was held: cleared first, with the divider running
            tmr_n = '0;
            if (!lost_s && !ack) step_n = 2'd0;
          end else if ((step == 2'd0) && (tmr == TW'(SEARCH_SETTLE_CYCLES - 1))) begin
            base_n = cnt;  tmr_n = '0;  step_n = 2'd1;
          end else if ((step == 2'd1) && (tmr == TW'(SEARCH_COUNT_CYCLES - 1))) begin
            tmr_n = '0;  step_n = 2'd0;
            // short: the ring is slow even with this bit, so the bit stays; else it is cleared
            if (delta >= CW'(SEARCH_COUNT_CYCLES)) band_r_n[sar_bit] = 1'b0;
            if (sar_bit == 2'd0) begin
              st_n = S_PICK;  band_c_n = band_r_n;
            end else begin
              sar_bit_n = sar_bit - 1'b1;
              band_r_n[sar_bit - 1'b1] = 1'b1;
            end
          end
        end

        S_PICK: begin
          tmr_n = tmr + 1'b1;
          if (((step == 2'd0) || (step == 2'd2)) && (tmr == TW'(SEARCH_SETTLE_CYCLES - 1))) begin
            base_n = cnt;  tmr_n = '0;  step_n = step + 1'b1;
          end else if ((step == 2'd1) && (tmr == TW'(PICK_COUNT_CYCLES - 1))) begin
            tmr_n = '0;  cnt_a_n = delta;
            if (band_c == BAND_TOP) begin
              // no band above: CHECK band c alone
              if (absdiff(delta, PICK_COUNT_CYCLES) <= check_tol) begin
                st_n = S_CLOSE;  step_n = 2'd0;  preset_n = 1'b0;
              end else begin
                st_n = S_CALFAIL;  cal_fail_n = 1'b1;  div_rstn_n = 1'b0;
              end
            end else begin
              step_n = 2'd2;  band_r_n = band_c + 1'b1;
            end
          end else if ((step == 2'd3) && (tmr == TW'(PICK_COUNT_CYCLES - 1))) begin
            tmr_n = '0;
            if (absdiff(delta, PICK_COUNT_CYCLES) < absdiff(cnt_a, PICK_COUNT_CYCLES)) begin
              band_r_n = band_c + 1'b1;
              if (absdiff(delta, PICK_COUNT_CYCLES) <= check_tol) begin
                st_n = S_CLOSE;  step_n = 2'd0;  preset_n = 1'b0;
              end else begin
                st_n = S_CALFAIL;  cal_fail_n = 1'b1;  div_rstn_n = 1'b0;
              end
            end else begin
              band_r_n = band_c;
              if (absdiff(cnt_a, PICK_COUNT_CYCLES) <= check_tol) begin
                st_n = S_CLOSE;  step_n = 2'd0;  preset_n = 1'b0;
              end else begin
                st_n = S_CALFAIL;  cal_fail_n = 1'b1;  div_rstn_n = 1'b0;
              end
            end
          end
        end

        S_CLOSE: begin
          tmr_n = tmr + 1'b1;
          if (step == 2'd0) begin
            // hold on, divider running, waiting for refloss's latch to be acknowledged and cleared
            if (!lost_s && !ack && (tmr != '0)) begin
              step_n = 2'd1;  tmr_n = '0;  div_rstn_n = 1'b0;
            end
          end else begin
            // divider held: the ratio may change; then one release on this reference edge
            div_rstn_n = 1'b0;
            if (tmr == TW'(0)) p_r_n = ratio_now;
            if (tmr == TW'(CLOSE_RESTART_CYCLES - 1)) begin
              st_n = S_ACQUIRE;  tmr_n = '0;  acq_n = '0;  good_n = '0;  rail_n = '0;  base_n = cnt;
              div_rstn_n = 1'b1;  pfd_rst_n = 1'b0;  hold_n = 1'b0;  preset_n = 1'b0;
            end
          end
        end

        S_ACQUIRE, S_LOCKED: begin
          tmr_n = tmr + 1'b1;
          acq_n = acq + 1'b1;
          rail_n = rail_now ? ((rail == RW'(RAIL_CYCLES)) ? rail : rail + 1'b1) : '0;
          if (tmr == TW'(LOCK_WINDOW_CYCLES - 1)) begin
            tmr_n = '0;  base_n = cnt;
            if (absdiff(delta, LOCK_WINDOW_CYCLES) <= CW'(LOCK_TOL_COUNTS)) begin
              if (st == S_ACQUIRE) begin
                if (good == NW'(LOCK_WINDOWS - 1)) begin
                  st_n = S_LOCKED;  gate_n = 1'b1;  lock_n = 1'b1;  tries_n = '0;
                end else begin
                  good_n = good + 1'b1;
                end
              end
            end else begin
              good_n = '0;
              if (st == S_LOCKED) begin
                // loss of lock: close the output and acquire again
                st_n = S_ACQUIRE;  acq_n = '0;  gate_n = 1'b0;  lock_n = 1'b0;  lol_tgl_n = ~lol_tgl;
              end
            end
          end
          if ((rail == RW'(RAIL_CYCLES - 1)) && rail_now) begin
            // vctrl at a rail: a new search (R4); from LOCKED that is a loss of lock too (STATUS bit 3)
            gate_n = 1'b0;  lock_n = 1'b0;
            if (st == S_LOCKED) lol_tgl_n = ~lol_tgl;
            if ((st == S_ACQUIRE) && (tries == NW'(ACQUIRE_TRIES - 1))) begin
              st_n = S_CALFAIL;  cal_fail_n = 1'b1;  hold_n = 1'b1;  preset_n = 1'b1;  pfd_rst_n = 1'b1;
            end else begin
              st_n = S_STOP;  tmr_n = '0;  stop_off_n = 1'b0;
              tries_n = (st == S_ACQUIRE) ? tries + 1'b1 : '0;
            end
          end else if ((st == S_ACQUIRE) && (acq == TW'(ACQUIRE_TIMEOUT_CYCLES - 1))) begin
            gate_n = 1'b0;  lock_n = 1'b0;
            if (tries == NW'(ACQUIRE_TRIES - 1)) begin
              st_n = S_CALFAIL;  cal_fail_n = 1'b1;  hold_n = 1'b1;  preset_n = 1'b1;  pfd_rst_n = 1'b1;
            end else begin
              st_n = S_STOP;  tmr_n = '0;  stop_off_n = 1'b0;  tries_n = tries + 1'b1;
            end
          end
        end

        S_CALFAIL: begin
          // output closed, pump held at vmid; the divider is held once the gate has been closed a
          // while and no loss is latched (refloss clears its latch only while div runs)
          tmr_n = (tmr == TW'(STOP_TIMEOUT_CYCLES)) ? tmr : tmr + 1'b1;
          if ((tmr >= TW'(STOP_TIMEOUT_CYCLES - 1)) && !lost_s && !ack) div_rstn_n = 1'b0;
        end

        S_STOP: begin
          tmr_n = tmr + 1'b1;
          if ((tmr >= TW'(STOP_WAIT_CYCLES - 1)) && (gate_shut_s || (tmr >= TW'(STOP_TIMEOUT_CYCLES - 1)))) begin
            tmr_n = '0;  step_n = 2'd0;  hold_n = 1'b1;
            if (stop_off) begin
              st_n = S_SHUT;
            end else begin
              st_n = S_PRESET;  preset_n = 1'b1;  pfd_rst_n = 1'b1;  div_rstn_n = 1'b0;
            end
          end
        end

        S_SHUT: begin
          // hold was set on entry; then the ring, then the bias
          step_n = step + 1'b1;
          if (step == 2'd0) begin
            ring_en_n = 1'b0;  div_rstn_n = 1'b0;  byp_n = 1'b0;  preset_n = 1'b0;  pfd_rst_n = 1'b1;
          end else begin
            bias_en_n = 1'b0;  st_n = S_OFF;  step_n = 2'd0;
          end
        end

        default: begin
          st_n = S_STOP;  tmr_n = '0;  stop_off_n = 1'b1;  gate_n = 1'b0;  lock_n = 1'b0;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cfg_cur  <= CFG_INIT;
      st       <= S_OFF;
      step     <= 2'd0;
      tmr      <= '0;
      acq      <= '0;
      sar_bit  <= 2'd2;
      band_r   <= BAND_FIRST;
      band_c   <= BAND_FIRST;
      base     <= '0;
      cnt_a    <= '0;
      good     <= '0;
      tries    <= '0;
      rail     <= '0;
      p_r      <= 2'(RATIO_RESET);
      stop_off <= 1'b0;
      bias_en  <= 1'b0;
      ring_en  <= 1'b0;
      byp      <= 1'b0;
      hold     <= 1'b1;
      preset   <= 1'b0;
      pfd_rst  <= 1'b1;
      div_rstn <= 1'b0;
      gate_req <= 1'b0;
      lock_req <= 1'b0;
      ack      <= 1'b0;
      cal_fail <= 1'b0;
      lol_tgl  <= 1'b0;
    end else begin
      cfg_cur  <= cfg_cur_n;
      st       <= st_n;
      step     <= step_n;
      tmr      <= tmr_n;
      acq      <= acq_n;
      sar_bit  <= sar_bit_n;
      band_r   <= band_r_n;
      band_c   <= band_c_n;
      base     <= base_n;
      cnt_a    <= cnt_a_n;
      good     <= good_n;
      tries    <= tries_n;
      rail     <= rail_n;
      p_r      <= p_r_n;
      stop_off <= stop_off_n;
      bias_en  <= bias_en_n;
      ring_en  <= ring_en_n;
      byp      <= byp_n;
      hold     <= hold_n;
      preset   <= preset_n;
      pfd_rst  <= pfd_rst_n;
      div_rstn <= div_rstn_n;
      gate_req <= gate_n;
      lock_req <= lock_n;
      // acknowledge a latched loss in any state but those that first go to CLOSE
      ack      <= lost_s && (st_n != S_ACQUIRE) && (st_n != S_LOCKED);
      cal_fail <= cal_fail_n;
      lol_tgl  <= lol_tgl_n;
    end
  end

  assign band  = band_r;
  assign p     = p_r;
  assign state = st;
endmodule
