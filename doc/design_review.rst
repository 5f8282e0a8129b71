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
   * - X1
     - The loop bench chose its form from 1054.5 s a simulated µs, a wall time taken with eight runs
       sharing the cores. One thread's CPU is 245 s/µs, so the whole run (1.3 to 2.4 µs) fits
       30 minutes at every corner, yet the two-run form was taken at four.
     - medium
     - The form is chosen from one thread's measured CPU (the ngspice children's rusage): 374 CPU-s a
       simulated µs at tt, against the specification's 30 minutes a corner. Each run times its own
       reference from the divider's first edge, so no pre-run repeats the ring's start.
       ``make loop-cost`` prints CPU seconds a µs.
     - Loop bench, five corners (its form and ``cpu_s`` at each).
   * - X2
     - Every transient deck used the sparse solver. With KLU the loop deck took the same points, with
       the same edges, in 18 % less CPU.
     - low
     - ``.options klu`` in each transient deck, the sparse solver wherever ``.noise`` runs.
     - Each deck's figures before and after at tt (within 0.5 %); CPU in the README's CI section.
   * - X3
     - Every DC point of the pump deck cost a gmin stepping, about 80 of its 95 CPU-s, and the deck
       runs 26 times a CI.
     - low
     - The cause is the kit's compatibility mode (``ngbehavior=hsa``), under which every point of a DC
       sweep starts from scratch, and the dummy buffer keeps Newton from converging from there. The
       deck runs its DC sweeps without that mode, the points unchanged.
     - ``pump`` bench at tt and ss_cold: data within 2e-5 of each column's largest value, gmin
       steppings 341 → 40, CPU 227 → 59 s (``doc/failures/pump-dc-cold-start.md``).
   * - X4
     - The loop, jitter and logic benches each refitted the whole model, so the ring deck (72 runs),
       the pump deck and the detector's transfer ran four times a corner.
     - low
     - Each bench fits what it uses: the loop bench the search at vdd/2, its own band's settled curve,
       the pump at P = 6 and the detector; the jitter bench its band, the pump and the detector.
     - Loop and jitter benches (``model_fit_cpu_s``); ``tests/test_model_fit.py``.
   * - X5
     - The R2 fault reran the model bench at five corners, about 2,200 CPU-s.
     - low
     - The start-up decks hold the ring stopped under its clamp until 0.5 µs before byp's release and
       run it 0.7 µs after, so the bias and the band filter settle in long steps. The fit builds its own
       pump deck (the windows at P = 4 to 6, the comparators and the preset) and detector deck (±0.9
       periods) from the bench decks' lines, and the logic bench fits only what its cases read. The
       fault itself runs the model bench at tt alone, as its command (``signoff sim``), where the
       phase margin falls to 32.6° (38.6° without the ring's lag), so signoff runs that bench twice (clean and faulted) in place of
       five times.
     - ``model`` bench, five corners (start-up figures and CPU); the fault check on that command,
       466 CPU-s (``signoff run --only faults``, 2026-12-22).
   * - X6
     - Nothing reported CPU, and a CI machine may have two cores.
     - medium
     - ``.ci/run`` prints each step's and the whole run's CPU and wall time. Each command bench prints
       its ``cpu_s``.
     - The CI run (README, CI section); ``tests/test_measure.py`` (a child's CPU counted).
   * - X7
     - The stopped-state clamp's switch could not pull vtop to its running level (1.431 V stopped
       against 1.049 V running at ss_cold), so the band units sat in triode and each start kicked
       their filtered gate by −44 mV (ss_cold) and −49 mV (ss_hot). The ring deck read the ring 6 to
       7 % fast.
     - high
     - The clamp switch ``xmcs`` is an lvt NFET (redrawn, DRC 0, LVS match). The ring deck starts every
       point under byp, measures the gate's step over the start, and fails above 3 mV. ``make
       ring-settled`` reads three points as the controller starts them.
     - ``ring`` bench, five corners (``start_step_max_mv``); ``signoff run signoff/ring.toml``;
       ``make ring-settled`` (``doc/ring-settled.md``).
   * - X8
     - The loop deck started the ring with byp low 30 ns before CLOSE, so the transistor run rode the
       gate's recovery: model_agreement 39.7 % (ss_cold) and 44.3 % (ss_hot), the spur read while
       vctrl ramped.
     - high
     - Every bench starts the ring under byp and releases it before its first read, and prints the
       gate's step at the release. The loop bench reads its band's curve on the settled ring, with the
       ring's lag behind vctrl (``doc/failures/loop-start-under-byp.md``).
     - Loop bench, five corners (model_agreement, the spur on a settled window).
   * - X9
     - ``pll_bias``'s ring output sat in triode at ss_cold (0.130 V, 8.46 µA against 9.26 µA at
       0.6 V).
     - medium
     - The ring's output pair widened to W/L 64/4. The bias bench loads ib_ring with the ring's own
       diode path and prints each output's margin from triode; the project's row ``bias_headroom``
       holds it at 0 mV or more.
     - ``bias`` bench, five corners (ring margin 55.9 mV at ss_cold); ``tests/test_bias_post.py``;
       ``jitter`` at ss_cold (bias into the ring 0.50 → 0.76 ps, total 3.03 ps).
   * - X10
     - The pump's bias cancels the resistor's corner only where P and N move together. The
       specification's crossing runs were not made.
     - medium
     - ``make crossings`` runs each block's shortest bench at the crossings (``crossings/``).
     - ``doc/crossings.md``.
   * - X11
     - R3 rounded to 16.4 kΩ left 9.1 dB at 50 MHz against the sizing's 10 dB.
     - low
     - R3 is sized for 10 dB at 50 MHz with the ring's own lag behind vctrl (found under X8) counted,
       at a 5 ns lag below every measured one: 8.92 kΩ. R3 alone for 10 dB (20.0 kΩ) cost the loop
       bench's model, lag included, down to 44.4° at ss_cold.
     - ``tests/test_filter.py``; ``model`` and loop benches, five corners.
   * - X12
     - ``refloss`` sampled ref's toggle on div's falling edge, so it aliased with div below 2/3 or above
       2 times ref (false hold and ref_lost over 11 to 160 MHz); with a slow ring ACQUIRE never counted
       a try and CAL_FAIL never came.
     - high
     - A 3-bit Gray count of reference cycles read through two flops on both edges of div, a miss being
       a sample equal to the one before.
     - Logic bench: divider sweeps 10 to 160 MHz, loop open and closed, with jitter and a late capture;
       band_override_unreachable.
   * - X13
     - Unarmed, the flag came 9 to 19 div cycles after the last reference edge, and the bench read
       ref_loss_cycles only from LOCKED and CLOSE.
     - high
     - The detector flags after eight misses in every state. ref_loss_cycles is the worst over stops in
       every state in which div runs.
     - Logic bench (ref_loss_flag).
   * - X14
     - A stop in ACQUIRE's first four cycles left hold low.
     - high
     - hold whenever the reference is lost while the divider runs.
     - Logic bench: a stop at each of ACQUIRE's first six cycles.
   * - X15
     - A RATIO write in BIAS's last two cycles was not applied to the search.
     - medium
     - BIAS copies RATIO every cycle and ends only once it has stood one cycle.
     - Logic bench ``ratio_write_at_bias_end``.
   * - X16
     - A loss during SEARCH or PICK corrupted the count (band 1 instead of 3, passed by CHECK).
     - high
     - A loss during SEARCH or PICK restarts from PRESET.
     - Logic bench stops in SEARCH and PICK.
   * - X17
     - The model's cold start was 11.30 µs, the controller's 12.14 µs on the same parameters.
     - medium
     - The model runs lockdet's lag, CLOSE's four cycles and the windows as the RTL does.
     - Logic bench: each cold start compared over BIAS to LOCKED, failing beyond two reference cycles;
       ``tests/test_model_loop.py``.
   * - X18
     - The model's vctrl was unbounded (16 V).
     - medium
     - The pump current tapers to zero beyond its window, at the rails.
     - ``tests/test_model_loop.py``.
   * - X19
     - A falling band curve gave a negative Kvco and a 235° margin that passed.
     - medium
     - A falling curve, Kvco ≤ 0 and a margin above 180° are refused.
     - ``tests/test_model_loop.py``.
   * - X20
     - (a) Two met rows and the logic fault went to pending with one or no recorded attempt. (b) The
       reset test read the outputs twice. (c) The configuration and status buses crossed by "two
       samples agree", which holds for no pclk. (d) "By hand" stood for runs of a command. (e) The
       review table called built parts unbuilt. (f) Source files opened with summaries.
     - low
     - (a) The rows are met again and left pending. (b) Every output at every edge of reset and the
       100 cycles after. (c) A request and acknowledge handshake, for any pclk. (d) to (f) Rewritten.
     - The CI run; logic bench ``reset_unknowns``; this table.
   * - X21
     - On a fresh clone ``make loop`` stopped at once: no target that simulates the ring built its
       extraction.
     - medium
     - Every target that simulates the ring depends on ``extract``.
     - ``tests/test_make_extract.py`` (``make -n`` on a tree without ``build/``).

Review of the loop at lock (Y1, Y2)
-----------------------------------

One reader ran the detector and pump near lock at the corners, on the tree of the controller's flow
(Y1), and then with div from the divider's flop, on the tree with the longer reset (Y2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - At lock the detector and pump gave 1.3 to 1.7 times their setting: 38.6° and 3.61 MHz at
       ss_cold.
     - high
     - Reset lengthened to 330 to 580 ps, past the pump's settling.
     - ``model`` bench's lock gain deck, five corners and the crossings.
   * - Y2
     - The static phase figures, read with div faster than the divider's own edge, were called where
       the loop settles; the divider's edge moves it further.
     - medium
     - README and datasheet limit them to that drive.
     - None; documents only.
