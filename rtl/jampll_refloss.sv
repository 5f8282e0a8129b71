// jampll_refloss: reference-loss detector, divided-clock domain
`timescale 1ns / 1ps
module jampll_refloss
  import jampll_pkg::*;
(
  input  logic       div,
  input  logic       presetn,
  input  logic       div_rstn,   // sequencer: low while the divider is held (div stopped)
  input  logic [2:0] ref_gray,   // reference domain: Gray count of ref cycles
  input  logic       ack,        // reference domain: the sequencer acknowledges a loss
  input  logic       gate_req,   // reference domain
  input  logic       lock_req,   // reference domain
  output logic       rst_div_n,  // this domain's reset, for lockdet
  output logic       ovr,        // latched override: hold on, gate_en and lock off
  output logic       ref_lost,   // latched flag
  output logic       gate_en,
  output logic       lock,
  output logic       gate_shut   // gate_en low for SHUTDOWN_GATE_DIV div cycles
);
  localparam int RW = $clog2(REFLOSS_MISSES + 2);
  localparam logic [RW-1:0] RUN_MAX  = RW'(REFLOSS_MISSES + 1);
  localparam logic [RW-1:0] LOST_N   = RW'(REFLOSS_MISSES);
  localparam logic [RW-1:0] LOCKED_N = RW'(REFLOSS_LOCKED_MISSES);
  localparam int SW = $clog2(SHUTDOWN_GATE_DIV + 1);
  localparam logic [SW-1:0] SHUT_N   = SW'(SHUTDOWN_GATE_DIV);

  // domain reset, released on div's falling edges
  logic rs1;
  always_ff @(negedge div or negedge presetn) begin
    if (!presetn) begin
      rs1       <= 1'b0;
      rst_div_n <= 1'b0;
    end else begin
      rs1       <= 1'b1;
      rst_div_n <= rs1;
    end
  end

  // Gray count sampled on both edges, two flops each. The first flops are the only ones that see
  // ref_gray change; see doc/flow-constraints.md for the delay they need.
  logic [2:0] rise_s1, rise_s2, fall_s1, fall_s2, rise_last;
  // differ is rise_s2 != fall_s2, formed with rise_s2 on div's rising edge. fall_s2 changes only on
  // falling edges, so the flop holds the compare that the next falling edge reads, and the half cycle
  // to the falling-edge flops starts at a flop and enters their logic at its last gate.
  logic differ;
  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      {rise_s1, rise_s2} <= '0;
      differ <= 1'b0;
    end else begin
      {rise_s1, rise_s2} <= {ref_gray, rise_s1};
      differ <= (rise_s1 != fall_s2);
    end
  end

  // Misses are counted on falling edges, two samples at a time: rise_last, fall_s2, rise_s2 are
  // three consecutive half-cycle samples. A running reference leaves at most ceil(2 f_div / f_ref)
  // misses in a row, a late capture included (7 at 156 MHz), so REFLOSS_MISSES cannot be reached
  // below 175 MHz.
  logic [1:0]    fresh;      // falling edges since the divider started; samples are stale before 2
  logic [RW-1:0] run, run_n;
  logic          l1, l2;     // lock_req, synchronised
  logic          same_old, counting, changed, lost_now, hold_now;

  assign counting = (fresh == 2'd2);
  assign same_old = (fall_s2 == rise_last);
  assign changed  = counting && (differ || !same_old);

  // The run as it grows if the newest sample repeats; differ only gates what is formed here.
  // keep: synthesis would otherwise fold differ into the run's compares, in front of them
  logic [RW-1:0] run_grow;
  (* keep *) logic grow_lost, grow_hold;
  always_comb begin
    if (!counting)               run_grow = '0;
    else if (!same_old)          run_grow = RW'(1);
    else if (run >= RUN_MAX - 1) run_grow = RUN_MAX;
    else                         run_grow = run + RW'(2);
  end

  // In LOCKED the divider is within a few per cent of ref, so fewer misses suffice for hold
  assign grow_lost = (run_grow >= LOST_N);
  assign grow_hold = grow_lost || (l2 && (run_grow >= LOCKED_N));
  assign run_n     = differ ? '0 : run_grow;
  assign lost_now  = !differ && grow_lost;
  assign hold_now  = !differ && grow_hold;

  // Cleared while the divider is held: div does not run then, and its first edge comes N ring
  // cycles after div_rstn rises.
  always_ff @(negedge div or negedge div_rstn) begin
    if (!div_rstn) begin
      fresh <= 2'd0;
      run   <= '0;
      l1    <= 1'b0;
      l2    <= 1'b0;
    end else begin
      if (!counting) fresh <= fresh + 2'd1;
      run <= run_n;
      l1  <= lock_req;
      l2  <= l1;
    end
  end

  logic k1, k2, g1, g2;
  (* keep *) logic gate_ok, lock_ok;
  logic [SW-1:0] shut_cnt;
  assign gate_ok = g2 && !ovr;
  assign lock_ok = l2 && !ovr;
  always_ff @(negedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      {fall_s1, fall_s2, rise_last} <= '0;
      {k1, k2, g1, g2} <= 4'h0;
      ovr      <= 1'b0;
      ref_lost <= 1'b0;
      gate_en  <= 1'b0;
      lock     <= 1'b0;
      shut_cnt <= SHUT_N;
    end else begin
      fall_s1   <= ref_gray;
      fall_s2   <= fall_s1;
      rise_last <= rise_s2;
      k1 <= ack;       k2 <= k1;
      g1 <= gate_req;  g2 <= g1;

      // latched until the reference runs again and the sequencer acknowledges with its gate request low
      if (hold_now)                          ovr <= 1'b1;
      else if (ovr && k2 && !g2 && changed)  ovr <= 1'b0;

      if (lost_now)                          ref_lost <= 1'b1;
      else if (ref_lost && k2 && changed)    ref_lost <= 1'b0;

      // !hold_now written out, so that differ passes two gates
      gate_en <= gate_ok && (differ || !grow_hold);
      lock    <= lock_ok && (differ || !grow_hold);

      if (gate_en)                  shut_cnt <= '0;
      else if (shut_cnt != SHUT_N)  shut_cnt <= shut_cnt + 1'b1;
    end
  end

  assign gate_shut = (shut_cnt == SHUT_N) && !gate_en;
endmodule
