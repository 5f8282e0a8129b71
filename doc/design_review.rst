Design review
=============

Each review of jampll was made by readers who had no part in the work under review. They got the
requirement and the plan (or the landed tree), worked concrete cases through it, and reported only
faults that they could show with a failing case. This table keeps the result: the failing case, its
severity, the fix (or the reason for none), and the test or run that covers it. A run named
"CI run" is the fresh-clone ``.ci/run`` that the README's results section names.

Severity: *high* stops the loop from locking, from meeting a binding row, or from working in silicon;
*medium* moves a row's figure or leaves a case untested; *low* is a record or a cost.

Review of the plan (R1 to R9)
-----------------------------

Read by three reviewers before any circuit; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - "Higher band if short" ends one band low: at tt the count read 27 of 32 at N = 16, while CHECK
       wanted 31 to 33, so two of three ratios ended in CAL_FAIL.
     - high
     - After the search, bands c and c+1 are counted over 64 cycles and the nearer is kept. CHECK's
       tolerance comes from the measured reach. Design overlap of at least 45 %.
     - ``model`` bench (cal_fail_count over 63 shifted rings a corner, five corners); the logic
       bench's band-shift cases at each ratio.
   * - R2
     - In lock, ref and div edges coincide, so sampling a ref toggle on div's edge is metastable every
       cycle. With ``seq`` on ref, a stopped reference never asserted hold.
     - high
     - Each clock counts its own edges (Gray counts read in the other domain). ``refloss`` in the div
       domain drives hold, gate and lock itself. ``pfd_rst`` clears the detector's memory.
     - Logic bench: 10,000 cycles of steady lock with the div skew swept ±300 ps; reference stops at
       each skew and in every state in which div runs (X12, X13).
   * - R3
     - The band search probes the ring at 1.2 to 1.9 GHz, and the divider was checked only to 1.32 GHz.
       A miscounting divider reads slow and vctrl sticks at the rail.
     - high
     - The row ``divider_count`` spans band 0 at 0 V to 1.15 times band 7 at vdd. The ÷2 and the first
       2/3 cell are lvt.
     - ``div`` bench, five corners (count_errors 0).
   * - R4
     - Nothing returned to the band search: a ratio write 24 → 16 or 80 °C of drift pinned vctrl at a
       rail for ever.
     - high
     - Ratio and band writes relock through SEARCH. ACQUIRE times out to SEARCH, and a third failure
       ends in CAL_FAIL. The vlo/vhi comparators ask for a new search.
     - Logic bench cases ratio_24_to_16, ratio_16_to_24, drift to either rail.
   * - R5
     - gate_en from the ref domain reached the 1.2 GHz latch at any phase and passed a runt. Dropping
       ring_en with gate_en stopped ck mid-phase.
     - high
     - A two-flop synchroniser on ck's falling edge in ``pll_gate``. The ring stops with ck low, and
       shut-down runs in order.
     - ``gate`` bench, five corners: enable swept across a whole ck period, ordered shut-down, and the
       ring stopped under an open gate (no_runt).
   * - R6
     - About 85 % of the starving current is band current mirrored from a 10 µA branch. A white
       S_I/I² of 1e-14 /Hz alone gives about 14 ps rms.
     - high
     - Band units always on and steered, their mirror gate low-passed to 44 kHz with a start-up bypass
       (``byp``). The bias output noise measured 1.7e-13 /Hz at 1 MHz, far above the plan's 1e-16, so
       the jitter budget uses the measured figure.
     - ``jitter`` bench, five corners (bias into the ring as its own source).
   * - R7
     - The β-multiplier current rises about 2.2 times from −40 to 125 °C, so band 7 drops below
       1.2 GHz at ss_cold and the bandwidth rises at ss_hot.
     - high
     - The pump and band-bank currents add a V_GS/R branch for a flat current.
     - ``bias`` bench (current at −40, 27 and 125 °C); ``model`` bench at five corners; ``ring`` bench
       on the extracted ring.
   * - R8
     - The whole transistor loop's cost was not budgeted: 15 to 45 minutes a corner estimated.
     - medium
     - Measure it first (``make loop-cost``). The specification's two-run form is built into
       ``benches/pll.py`` for a corner past 30 minutes. Since X1 the choice uses one thread's CPU.
     - ``make loop-cost``; the loop bench prints its form and its CPU at each corner.
   * - R9
     - The first count began before vctrl reached vmid, and start-up times were typed in.
     - medium
     - Hold and preset from BIAS on, a preset driver of at least 0.3 mA, and a BIAS wait taken from
       the measured settling. The model adds measured times.
     - ``bias`` bench (startup_us), ``pump`` bench (preset_settle_ns), ``model`` bench (cold start
       with its parts).

Second review of the plan (S1 to S3)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The band-current filter (about 3.2 µs) had no bypass, and no bench timed the ring's start-up,
       so a search could count a ring that was still speeding up.
     - high
     - ``byp`` shorts the filter's resistor through BIAS and is released 4 µs into it.
       ``benches/ringstart.sp`` times the ring from bias_en (step and 10 µs supply ramp).
     - ``model`` bench, five corners (startup figures and the cold start).
   * - S2
     - When the reference returns, ``refloss`` could release its overrides while ``seq`` was still in
       LOCKED, so the gate passed an unlocked clock.
     - high
     - refloss latches its overrides until ``seq`` has passed CLOSE and acknowledges.
     - Logic bench reference-stop cases; the planted fault ``tests/faults/refloss_early_release.patch``.
   * - S3
     - The clock gate had no reset, so flops that power up holding 1 pass start-up pulses.
     - medium
     - ``pll_gate`` has ``rstn`` (the ring's enable), which clears both flops and the latch.
     - ``gate`` bench case (d).

Review of the first loop (Q1 to Q11)
------------------------------------

Read from the landed netlists, benches and docs, with short single-block decks at the corners
(schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Wrong-sign charge when div lands 0.1 to 0.5 ns before the next ref edge: offsets of ±0.7 to
       ±3 % gave 28 wrong-sign cycles at tt, and the bench stepped only ±5 to ±40 %.
     - high
     - The memories take a ref edge that lands inside the reset. Each div edge is consumed once. The
       bench sweeps ±0.5 % up and a static phase over ±(2π − 1 ns … 2π + 1 ns) in 20 ps steps.
     - ``pfd`` bench, five corners (wrong_sign_cycles 0); ``tests/test_pfd_post.py``.
   * - Q2
     - The pump bench fed an ideal 10 µA. From ``pll_bias`` the error from P × 40 µA reached 21 to 27 %
       at ff.
     - high
     - The bench feeds the pump from ``pll_bias``. ib_cp comes from a cell whose voltage follows the
       resistor's corner.
     - ``pump`` bench, five corners (pump_window). The crossing runs (X10) check it off the paired
       corners.
   * - Q3
     - With matched detector pulses the pump gave net UP charge of 53 ps (tt) and 158 ps (ss_cold).
     - medium
     - A two-stage switch drive for all four switches.
     - ``pump`` bench, five corners (net_charge_ps).
   * - Q4
     - The dummy buffer's 160 µA sink took up to 240 µA.
     - medium
     - A 320 µA sink.
     - ``pump`` bench (dummy_offset_mv).
   * - Q5
     - Tristate was timed with UP only, and a lost reference leaves DN on.
     - medium
     - Four cases, UP or DN at either end of the window.
     - ``pump`` bench (hold_tristate).
   * - Q6
     - The ring's duty at its lock points ran 38 to 60 %, and the gate bench fed an ideal 50 % clock, so
       no_runt failed on the real chain.
     - high
     - AC-coupled slicer restorers in the ring. The gate and divider benches are driven by
       ``pll_bias`` and ``pll_ring``. A stop no longer cuts a pulse.
     - ``gate`` and ``div`` benches, five corners.
   * - Q7
     - The starving current's own noise gave 17 to 25 ps rms at tt.
     - high
     - A band bank of degenerated PFET units driving the rail directly.
     - ``jitter`` bench, five corners.
   * - Q8
     - At ff_cold, 0.8 GHz locked 28 mV above vlo.
     - medium
     - Band 0 lower, vlo above the V-to-I's knee.
     - ``ring`` bench (lock_margin_mv).
   * - Q9
     - Unpaired reference edges were dropped, so a divider that stops still passed.
     - medium
     - ``measure.phase_errors`` fails unless every reference edge has its own divider edge.
     - ``tests/test_measure.py``.
   * - Q10
     - The loop started at the lock vctrl with ideal controller levels.
     - medium
     - The loop starts as the silicon does after CLOSE, with every controller level from a kit buffer
       cell.
     - Loop bench, five corners.
   * - Q11
     - Deck-computed figures had no known-answer tests, and the divider deck stepped 10 times a cycle.
     - medium
     - Figures formed in tested Python. The divider deck at 50 steps a cycle.
     - ``make test``.

Review of the drawn ring's landing (X1 to X21)
----------------------------------------------

Six readers took one part each (the ring, the logic, the model and noise, CI's cost, the records, the
skewed corners) of the tree whose ring is the extracted layout. They ran short decks of their own at
single corners and Icarus benches of the RTL. Figures in the failing cases are from those review runs
on the extracted ring, 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
