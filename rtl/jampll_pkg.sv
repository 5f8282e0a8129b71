// jampll_pkg: the controller's constants, written once. The RTL (jampll_ctrl) imports this package,
// and the sampled model (model/) reads the same lines, so that the search and waits it simulates are
// the controller's own. One constant a line: "localparam int NAME = VALUE;", counts in cycles of the
// named clock. Where a value comes from a measurement, the comment names the bench that made it.
`timescale 1ns / 1ps
package jampll_pkg;
  // ---- reference domain (ref_clk, 50 MHz, 20 ns a cycle)
  // BIAS: bias on, hold, preset and pfd_rst asserted, byp high then released; the wait covers the
  // longest measured bias start-up, preset settling and ring settling after byp's release over the
  // five corners, with margin (ring start-up deck and pump bench).
  localparam int BIAS_WAIT_CYCLES     = 125;  // 2.5 us: covers byp's release at 2 us and the preset's C2 settling (2.15 us at ss_hot, model bench)
  localparam int BYP_RELEASE_CYCLES   = 100;  // byp released 2.0 us into BIAS, after the band mirror's reference has settled (S1)
  localparam int SEARCH_SETTLE_CYCLES = 5;    // 0.1 us after each band change before a count
  localparam int SEARCH_COUNT_CYCLES  = 32;   // reference cycles a SAR trial counts divider edges over
  localparam int PICK_COUNT_CYCLES    = 64;   // reference cycles each of bands c and c+1 is counted in PICK
  localparam int CHECK_TOL_COUNTS     = 21;   // CHECK: |count - PICK_COUNT_CYCLES| within this, else a failed search; >= the largest band reach (19.95 at ff_cold, R1)
  localparam int LOCK_WINDOW_CYCLES   = 32;   // lockdet window
  localparam int LOCK_WINDOWS         = 2;    // consecutive good windows to declare lock
  localparam int LOCK_TOL_COUNTS      = 1;    // counts differ by >= LOCK_TOL_COUNTS + 1: loss of lock
  localparam int ACQUIRE_TIMEOUT_CYCLES = 256;// ACQUIRE gives up to SEARCH after this
  localparam int ACQUIRE_TRIES        = 3;    // the third failed acquisition ends in CAL_FAIL
  localparam int RAIL_CYCLES          = 32;   // vlo or vhi this long in ACQUIRE or LOCKED asks for a search
  // ---- divided-clock domain (div)
  localparam int REFLOSS_HOLD_DIV     = 2;    // div cycles with no reference toggle before hold, gate and lock are overridden
  localparam int REFLOSS_FLAG_DIV     = 6;    // div cycles with no reference toggle before ref_lost is raised
  localparam int SHUTDOWN_GATE_DIV    = 4;    // div cycles between gate_en low and hold in shut-down
endpackage
