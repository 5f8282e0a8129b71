// jampll_refloss: the divided-clock domain (div's falling edge). Reference loss is handled here,
// where a clock still runs when the reference stops (design review R2):
//   - ref_tgl, a flop that ref toggles, is sampled on div's falling edge through two flops (in lock
//     ref and div rise together, so it is sampled half a period from its change); a change is a
//     reference edge seen, and each falling edge of div without one is a miss;
//   - after REFLOSS_HOLD_DIV misses, while the sequencer has the loop closed (armed), the override
//     is set: it drives hold and clears gate_en and lock itself, OR-ed with the sequencer's own;
//   - ref_lost is raised REFLOSS_FLAG_DIV div cycles after the last reference edge while armed (the
//     synchroniser's lag, REFLOSS_SYNC_LAG_DIV, included), or when the miss count saturates while not
//     armed (in the search the divider may run over three times faster than ref, and a few misses
//     in a row are normal there);
//   - both stay latched (second review, S2) until the reference toggles again AND the sequencer, in
//     CLOSE, acknowledges with its own gate request already low; the output therefore stays closed
//     from the loss to the relock.
// gate_en and lock are flops of this domain: the sequencer's requests, synchronised here, gated by
// the override. The shut-down count (gate_en low for SHUTDOWN_GATE_DIV div cycles) goes back to the
// sequencer, which only then holds the pump and stops the ring (R5).
`timescale 1ns / 1ps
module jampll_refloss
  import jampll_pkg::*;
(
  input  logic div,
  input  logic presetn,
  input  logic ref_tgl,     // reference domain: toggles on every ref rising edge
  input  logic armed,       // reference domain: the sequencer has the loop closed (CLOSE, ACQUIRE, LOCKED)
  input  logic ack,         // reference domain: the sequencer acknowledges a loss (in CLOSE or a held state)
  input  logic gate_req,    // reference domain: the sequencer asks for the output (LOCKED)
  input  logic lock_req,    // reference domain: the sequencer declares lock
  output logic rst_div_n,   // this domain's reset, for the lock detector's counter
  output logic ovr,         // the latched override: hold
  output logic ref_lost,    // the latched loss-of-reference flag
  output logic gate_en,
  output logic lock,
  output logic gate_shut    // gate_en has been low for SHUTDOWN_GATE_DIV div cycles
);
  localparam int CW = REFLOSS_COUNT_BITS;
  localparam logic [CW-1:0] MISS_MAX  = '1;
  localparam logic [CW-1:0] HOLD_N    = CW'(REFLOSS_HOLD_DIV);
  localparam logic [CW-1:0] HOLD_M1   = CW'(REFLOSS_HOLD_DIV - 1);
  localparam logic [CW-1:0] FLAG_M1   = CW'(REFLOSS_FLAG_DIV - REFLOSS_SYNC_LAG_DIV - 1);
  localparam int SW = $clog2(SHUTDOWN_GATE_DIV + 1);
  localparam logic [SW-1:0] SHUT_N    = SW'(SHUTDOWN_GATE_DIV);

  // reset of this domain: asserted with presetn, released on div's falling edges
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

  logic t1, t2, t3;                     // ref_tgl through two flops, and the previous sample
  logic a1, a2, k1, k2, g1, g2, l1, l2; // armed, ack, gate_req, lock_req through two flops each
  logic [CW-1:0] miss;
  logic [SW-1:0] shut_cnt;
  logic seen, hold_miss, flag_miss, ovr_set, back;

  assign seen      = t2 ^ t3;
  // this falling edge is at least the HOLD-th (FLAG-th) one in a row without a reference toggle
  assign hold_miss = !seen && (miss >= HOLD_M1);
  assign flag_miss = !seen && (a2 ? (miss >= FLAG_M1) : (miss == MISS_MAX));
  assign ovr_set   = a2 && hold_miss;
  // the reference is back: toggles again, with fewer misses than the hold count since the last one
  assign back           = seen || (miss < HOLD_N);

  always_ff @(negedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      {t1, t2, t3} <= 3'b000;
      {a1, a2, k1, k2, g1, g2, l1, l2} <= 8'h00;
      miss     <= '0;
      ovr      <= 1'b0;
      ref_lost <= 1'b0;
      gate_en  <= 1'b0;
      lock     <= 1'b0;
      shut_cnt <= SHUT_N;
    end else begin
      t1 <= ref_tgl;  t2 <= t1;  t3 <= t2;
      a1 <= armed;    a2 <= a1;
      k1 <= ack;      k2 <= k1;
      g1 <= gate_req; g2 <= g1;
      l1 <= lock_req; l2 <= l1;

      if (seen)                miss <= '0;
      else if (miss != MISS_MAX) miss <= miss + 1'b1;

      // S2: latched until the reference is back and the sequencer acknowledges with its gate request low
      if (ovr_set)                         ovr <= 1'b1;
      else if (ovr && k2 && !g2 && back)   ovr <= 1'b0;

      if (flag_miss)                       ref_lost <= 1'b1;
      else if (ref_lost && k2 && back)     ref_lost <= 1'b0;

      gate_en <= g2 && !ovr && !ovr_set;
      lock    <= l2 && !ovr && !ovr_set;

      if (gate_en)              shut_cnt <= '0;
      else if (shut_cnt != SHUT_N) shut_cnt <= shut_cnt + 1'b1;
    end
  end

  assign gate_shut = (shut_cnt == SHUT_N) && !gate_en;
endmodule
