// jampll_pkg: controller constants
// One "localparam int NAME = VALUE;" a line, counts in cycles of the named clock: model/pkg.py reads them.
`timescale 1ns / 1ps
package jampll_pkg;
  // ---- reference domain (ref_clk, 50 MHz, 20 ns a cycle)
  // BIAS: bias on, hold, preset and pfd_rst asserted, byp high then released; the wait covers the
  // longest measured bias start-up, preset settling and ring settling after byp's release over the
  // five corners, with margin (ring start-up deck and pump bench).
  localparam int BIAS_WAIT_CYCLES     = 250;  // 5.0 us: covers byp's release at 4 us, the ring's settling after it and the preset's C2 settling (model bench, ring start-up deck, five corners)
  localparam int BYP_RELEASE_CYCLES   = 200;  // byp released 4.0 us into BIAS, after pll_bias's current into the band mirror has settled (S1; at 2 us the ring still ran 4-11 % slow)
  localparam int SEARCH_SETTLE_CYCLES = 5;    // 0.1 us after each band change before a count
  localparam int SEARCH_COUNT_CYCLES  = 32;   // reference cycles a SAR trial counts divider edges over
  localparam int PICK_COUNT_CYCLES    = 64;   // reference cycles each of bands c and c+1 is counted in PICK
  localparam int CHECK_TOL_COUNTS     = 22;   // CHECK at N = 16: |count - PICK_COUNT_CYCLES| within this, else a failed search; >= the largest band reach (21.47 at ff_cold, extracted ring); x 16/N at N = 20, 24 (jampll_seq)
  localparam int LOCK_WINDOW_CYCLES   = 32;   // lockdet window
  localparam int LOCK_WINDOWS         = 2;    // consecutive good windows to declare lock
  localparam int LOCK_TOL_COUNTS      = 1;    // counts differ by >= LOCK_TOL_COUNTS + 1: loss of lock
  localparam int ACQUIRE_TIMEOUT_CYCLES = 256;// ACQUIRE gives up to SEARCH after this
  localparam int ACQUIRE_TRIES        = 3;    // the third failed acquisition ends in CAL_FAIL
  localparam int RAIL_CYCLES          = 32;   // vlo or vhi this long in ACQUIRE or LOCKED asks for a search
  // Relock through a new search: the gate is closed first (STOP), then the pump is held and preset to
  // vmid with the divider held (PRESET) before the first SAR count. The preset wait covers the pump
  // bench's preset settling of 0.85 to 1.62 us over the five corners (schematic), with margin.
  localparam int PRESET_WAIT_CYCLES   = 90;   // 1.8 us of hold and preset before a re-search
  localparam int STOP_WAIT_CYCLES     = 8;    // least wait in STOP after gate_en falls (covers the div-domain synchroniser)
  localparam int STOP_TIMEOUT_CYCLES  = 32;   // STOP goes on without the div domain's answer (a stopped divider) after this
  localparam int CLOSE_RESTART_CYCLES = 2;    // CLOSE holds the divider this long, then releases it on a reference edge
  localparam int SAR_FIRST_BAND       = 4;    // the SAR's first trial band (MSB set), also the band held through BIAS
  localparam int LOCKDET_COUNT_BITS   = 10;   // width of the div-clocked Gray counter (wraps far above 64 ref cycles of the fastest div)
  // ---- divided-clock domain (div)
  localparam int REFLOSS_MISSES        = 8;   // equal half-cycle samples of the reference's Gray count in a row: hold and ref_lost
  localparam int REFLOSS_LOCKED_MISSES = 4;   // the same for hold while lock is requested (div within 1.5x ref)
  localparam int SHUTDOWN_GATE_DIV     = 4;   // div cycles between gate_en low and hold in shut-down
  // ---- register block (pclk domain, APB3, 8-bit registers at byte addresses)
  localparam int ADDR_CTRL            = 0;    // CTRL: bit 0 enable, 1 power-down, 2 band override, 3 relock (write 1; reads 0)
  localparam int ADDR_RATIO           = 1;    // RATIO: bits 1:0 p1p0 (00, 01, 10 = N 16, 20, 24; 11 refused with pslverr)
  localparam int ADDR_BAND            = 2;    // BAND: bits 2:0 the override band
  localparam int ADDR_STATUS          = 3;    // STATUS: 0 lock, 1 ref_lost, 2 cal_fail, 3 loss of lock (sticky, write 1 clears), 6:4 band in use
  localparam int ADDR_STATE           = 4;    // STATE: bits 3:0 the sequencer's state (read only)
  localparam int RATIO_RESET          = 2;    // RATIO after presetn: p1p0 = 10, N = 24 (1.2 GHz)
  localparam int RATIO_REFUSED        = 3;    // the RATIO value that is refused
  // ---- the sequencer's states, as STATE reads them
  localparam int ST_OFF               = 0;    // bias and ring off
  localparam int ST_BIAS              = 1;    // bias on, hold, preset, pfd_rst; byp high, then released
  localparam int ST_SEARCH            = 2;    // SAR over the band bits at vmid
  localparam int ST_PICK              = 3;    // bands c and c+1 counted, the nearer kept; CHECK
  localparam int ST_CLOSE             = 4;    // preset released, divider restarted on a reference edge, hold and pfd_rst released
  localparam int ST_ACQUIRE           = 5;    // loop closed, waiting for lock
  localparam int ST_LOCKED            = 6;    // lock declared, output open
  localparam int ST_CAL_FAIL          = 7;    // the search cannot succeed; output closed until a register write
  localparam int ST_STOP              = 8;    // output closed, waiting SHUTDOWN_GATE_DIV div cycles
  localparam int ST_PRESET            = 9;    // hold, preset, divider held (ratio applied) before a re-search
  localparam int ST_SHUT              = 10;   // hold, then ring off, then bias off
endpackage
