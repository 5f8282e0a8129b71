# jampll design review table

Findings of the plan's design review (the jampll design review of the architecture, findings R1 to R9)
and of the second review of the plan (cases S1 to S3), each with its status in this tree and the run
that shows it closed or will show it. "Open" means the part or its test is not built yet, or not in this tree; every open
item also stands in `signoff/pending`.

## First review (R1 to R9)

| finding | subject | status | run that shows it closed |
|---|---|---|---|
| R1 | band search ends one band low; CHECK rejects it | open: the controller and the model are not built | `model` bench (cal_fail count over ring curves shifted by one band step, every ratio and corner) and a cocotb case; the ring bench already prints `overlap_min_pct` for the design overlap of 45 % |
| R2 | ref and div edges coincide in lock; reaction to reference loss ran on the lost reference | open: the controller is not built. The detector's `rst` input that clears its memory is built (`pll_pfd`) | `logic` bench: steady lock of 10,000 cycles with div skew swept +-300 ps; reference stop at each skew (ref_loss_cycles); stop inside CLOSE |
| R3 | the ring outruns the divider | built: TSPC ÷2 and first 2/3 cell on nfet_01v8_lvt (their PFETs are pfet_01v8: the kit's lvt PFET has models at L < 0.35 µm only from W = 5 µm, too much clock load); the `div` command bench (`benches/pll.py div`) runs the ring deck at the corner, then counts the divider at eight frequencies from band 0 at vctrl 0 to 1.15 × band 7 at vdd | `div` bench at every corner: count_errors, f_max_ghz beside f_bot_ghz and f_top_ghz; the model's miscount above the divider's top is not built |
| R4 | nothing returned to the band search | partly built: the pump's window comparators (vlo, vhi) exist | cocotb cases 24 → 16, 16 → 24, drift, vctrl held at a rail (controller and model not built) |
| R5 | the gate's enable came unsynchronised into the ck domain | built: two-flop synchroniser on ck's falling edge inside `pll_gate`, and the ring stops with ck low. The `gate` bench sweeps en across a whole ck period (16 phases, 2 ps steps within ±20 ps of the falling edge, 5 ps near the rising edge, 4 ps over the first flop's sampling instant) at 1.2 GHz: min_pulse_pct 48.6–49.7 % over the five corners (`signoff sim signoff/jampll.toml gate`, schematic, 2026-12-20) | closed for the gate's own bench; the ring + gate + buffer deck (built on the ring's own line of work, not in this tree) that drops both enables at 20 phases is not built yet, and the ring's stop with ck low has no deck of its own yet; the controller's power-down runs in order (gate_en low, 6 div cycles, hold, ring_en low, bias_en low: logic bench case power_down), while presetn drops every output at once (open: `signoff/pending`, controller-presetn-order) |
| R6 | bias noise drives the ring's frequency | partly built: band units always on and steered, their mirror gate low-passed (about 45 kHz), with a start-up bypass (`byp`). Open: the bias's output noise is S_I/I² ≈ 1.7e-13 /Hz at 1 MHz at tt (the bias bench's .noise, same run: 10^-12.78), far above the plan's 1e-16, which a 10 µA mirror with a few hundred mV of headroom cannot reach (docs/failures/bias-output-noise.md); the jitter budget's bias line must be recomputed from the measured figure and the band filter | the ring deck's `bias_sens` and the `jitter` bench (neither built) |
| R7 | constant-gm temperature swing | built in `pll_bias`: a V_GS/R branch on ib_cp and ib_ring; the bias bench printed I(125 °C)/I(-40 °C) − 1 of 1.4 % (ss) to 5.7 % (ff) for those two outputs, against 58–62 % for the plain constant-gm outputs (`signoff sim signoff/jampll.toml bias --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, schematic, 2026-12-20); their level still moves with the resistor corner, 9.1 µA (ss_cold) to 12.6 µA (ff_hot) | `bias` bench; the model's bw and pm at all five corners; ring coverage on the extracted ring: range_low, range_high, band_overlap and extracted_range_high met at the five corners on the drawn ring (CI pre-run of ed16fc5, 2026-12-21; README results) |
| R8 | the whole transistor loop's cost | measured, first loop: `make loop-cost` gave 1054.5 s of one ngspice thread per simulated µs at tt (about 500 MOSFETs, 50 steps a 1.2 GHz cycle), and the loop bench took 1446–1820 s for its loop and 33–39 minutes in all a corner; the two-run form's settling run (behavioural ring, divider, gate and buffer fitted to the corner's ring deck) is built into `benches/pll.py` and sets the transistor run's length; its ten-cycle transistor run is not built, since the whole loop runs at every corner | closed: `make loop-cost`, `loop` bench at every corner (README, results); from the preset start the loop bench chooses its form by the model's run length at 1054.5 s/µs (the whole run at tt, ss_cold and ff_cold, two runs at ss_hot and ff_hot in the CI pre-run: see the README's results); `make loop-cost` from the preset start gave 547.6 s/µs at tt, run on the loop bench's own line of work before the detector and pump repairs were merged, with about four runs sharing the machine |
| R9 | first count began before vctrl reached vmid; start-up times typed in | closed. The pump's preset driver (0.57–0.91 mA) and the pump bench's `preset_settle_ns` with the real filter; the ring start-up deck (benches/ringstart.sp, step and 10 µs ramp) at every corner; BIAS holds hold and preset and waits BIAS_WAIT_CYCLES (5 µs), the longest measured settling over the corners with margin: the ring within 1 % of its deck 1.95–3.30 µs after bias_en with byp released at 4 µs (`signoff sim signoff/jampll.toml model --corner C`, five corners, schematic, 2026-12-21; figures formed from those runs' records, docs/failures/model-ring-startup-bypass.md); the model's cold start prints its parts | `model` bench, five corners, in `signoff run signoff/jampll.toml` (README results: cold_start_us and its parts) |

## Second review of the plan (S1 to S3)

Each case was read against the plan and held for it.

| case | subject | status | run that shows it closed |
|---|---|---|---|
| S1 | The band-current filter (50 kHz, about 3.2 µs) had no bypass control and no bench timed the ring's start-up, so a search could count a ring that is still speeding up. | closed. `byp` shorts the filter's resistor through BIAS and is released BYP_RELEASE_CYCLES (4 µs) into it, after pll_bias's current has settled (at a 2 µs release the redesigned ring still ran 4–11 % slow and crept back with the filter's 4.5–6.3 µs); benches/ringstart.sp times the ring's frequency from bias_en (step and 10 µs supply ramp) at every corner; the model waits the controller's one BIAS wait (5 µs) and searches the ring as it then is. The ring's start kick, which had made its deck read high, is clamped in the stopped state (docs/failures/ring-start-kick.md, model-ring-settles-below-deck.md) | `model` bench, five corners, in `signoff run signoff/jampll.toml` (README results) |
| S2 | When the reference returns, `refloss` can release its overrides one or two div cycles after the first edge, while `seq` is still in LOCKED, so the gate passes an unlocked clock. | Closed: refloss latches its overrides of hold, gate_en and lock until seq has passed CLOSE and acknowledges; gate_en and lock stay low from the override until the sequencer is back in LOCKED. The planted fault tests/faults/refloss_early_release.patch (release on the first returning toggle) fails exactly the four reference-loss cases | logic bench: reference stop at three skews and inside CLOSE, gate_en low every cycle from loss to relock |
| S3 | The clock gate had no reset, so flops that power up holding 1 pass one or two start-up pulses when the ring first starts. | Built: `pll_gate` has `rstn` (wired to ring_en in `jampll_core`) that clears both synchroniser flops and the latch while the ring is stopped. | `gate` bench case (d): flops and latch started at 1, rstn low, ck stopped; no output pulse until en is raised and synchronised |

## Review of the first loop (Q1 to Q11)

A review of the first loop (netlists, benches and short single-block runs at the corners, schematic)
found eleven faults. Each row gives the failing case, the fix, and the run that shows it closed, or why
it is still open. "On its own line of work" means that the fix was built and run at block level on the
date given, but is not in this tree: it changes the ring, which moves the whole loop, and the whole loop
was not re-run with it in this tree; those items also stand in `signoff/pending`.

| finding | where | failing case | status and fix | run that shows it |
|---|---|---|---|---|
| Q1 | pll_pfd, pfd bench | offsets of ±0.7 … ±3 % (the bench had ±5 … ±40 %) gave wrong-sign cycles at tt. On the repaired bench the first cut gives 245 wrong-sign cycles at tt: 32 from offsets of ±0.5 … ±1.3 % (worst −616.7 ps at +0.5 %), 213 from the static sweep, where DN fires alone when div lands up to 0.74 ns before the next ref edge (worst −750.5 ps at 19.26 ns) | closed. The memories take a ref edge that lands inside the reset, so UP stays on (UP = qu or mu); each div edge is consumed once (a free flag and a delayed consume pulse). The bench adds offsets of ±0.5 … ±3 % (two starts each) and a static sweep of the div and the ref delay over 19 … 21 ns in 20 ps steps; its figures are computed by `benches/pfd_post.py` (known-answer tests in `tests/test_pfd_post.py`) | `signoff sim signoff/jampll.toml pfd --corner C`, each of the five corners, schematic, 2026-12-20: wrong_sign_cycles 0 at every corner, reset_ps 163.2 (ff_cold) … 274.0 (ss_hot), dead_ps 0, gain_err_pct 0.40 … 0.56 |
| Q2 | pump bench, pll_bias ib_cp | the bench fed an ideal 10 µA; from pll_bias the error from P × 40 µA reached 21–27 % at ff | closed. The bench feeds each pump copy from its own pll_bias; ib_cp comes from a cell of its own, I = (Vsg of an lvt PFET − Vgs of an NFET diode)/R, whose voltage moves with the process corner as the resistor does, so the paired resistor corner cancels; ib_ring, ib_div and ib_pfd are unchanged | `signoff sim signoff/jampll.toml pump --corner C`, five corners, schematic, 2026-12-20: window_error_pct 1.79 … 6.04 (limit 10); `bias` bench: i_cp_ua 9.91 … 10.55 (was 9.13 … 12.58) |
| Q3 | pll_cp switch drive | with matched detector pulses the pump gave net UP charge, about 53 ps tt and 158 ps ss_cold | closed. Two-stage drive (NAND2/NOR2 with hold, then inverters) for all four switches; the pump bench prints the net charge of matched 300 ps pulses and the gain just above and below zero | same pump runs: net_charge_ps 2.4 … 7.5 (target 50), gain 0.99 … 1.09 on both sides |
| Q4 | pll_cp dummy buffer | its 160 µA sink took up to 240 µA with DN alone, and the dummy node rose to 1.65–1.77 V | closed. A 320 µA sink; the bench prints the dummy-to-vctrl offset with DN alone at every P | same pump runs: dummy_offset_mv 2.3 … 8.1 |
| Q5 | pump bench, hold_tristate | tristate was timed with UP only | closed. Four cases, UP or DN on at either end of the window; the worst is the figure | same pump runs: tristate_ns 0.30 … 0.53 (limit 20), DN the worst case at every corner |
| Q6 | pll_ring duty; gate and divider benches | ck's duty at the 1.2 GHz lock point ran 38 % (ff_cold) … 60 % (ss_hot); the gate and divider benches fed an ideal 50 % clock; driven by the ring itself, the gate bench read min_pulse_pct 36.27 at ff_cold with the first ring, and with the redesigned ring 2.81 … 35.50 % from pulses that the ring's stop cut under an open gate (case c) | closed. AC-coupled slicer restorers in the ring (ck's duty 48.6 … 51.1 % at the lock point); the gate bench (benches/gate.py) and the divider bench (benches/divrange.py) drive pll_gate, pll_buf and pll_div from pll_bias and pll_ring at the ring's own lock point (the divider from band 0 at 0 V to band 7 at vdd, a stand-in with the ring's measured duty and edges above its top). A stop no longer cuts a pulse: the ring's stage stops at once and ends ck's last pulse whole, its restorers hold ck low only ~2 ns later, and the gate latch clears only in ck's low phase (docs/failures/gate-ring-stop-runt.md) | `gate` and `div` benches, five corners, in `signoff run signoff/jampll.toml` (README results) |
| Q7 | pll_ring noise | the starving current's S_I/I² was 2.5e-12 /Hz at 10 kHz and 2.3e-14 at 1 MHz (tt), 17–25 ps through the loop | closed. A band bank of degenerated PFET units driving the rail directly (no summing diode), S_I/I² at 1 MHz 4.8e-16 … 6.9e-16 over the five corners (design-time ringnoise bench, 2026-12-20, docs/failures/ring-starving-noise.md). The `jitter` bench (the ring's ISF from 48 charge kicks, .noise at 24 bias points for each source, each shaped by the loop of the model that the bench fits at its corner) estimates 3.39 … 4.13 ps (worst ff_hot) against 12 ps (`signoff sim signoff/jampll.toml jitter --corner C`, five corners, schematic, 2026-12-21); the starving current is about half of the variance at every corner. The bench reads pll_ring by connectivity, so it runs on the schematic or the flat extracted netlist: on a flat Magic-style form of the schematic it gave 3.5864 ps against 3.5863 ps (tt, `signoff sim signoff/jampll.toml jitter --corner tt`, schematic and a scratch configuration with the flat form, 2026-12-21); on the drawn ring 2.94 … 3.63 ps (CI pre-run of ed16fc5) | `jitter` bench, five corners, in `signoff run signoff/jampll.toml` (README results) |
| Q8 | pll_ring range at ff_cold | 0.8 GHz locked only 28 mV above vlo | closed. Band 0 lower (keep-alive 15 units); the ring bench prints lock_margin_mv against the pump's comparator thresholds (vlo now 0.306 vdd, above the V-to-I's knee at ss_cold: docs/failures/cp-vlo-above-ring-knee.md) | `ring` bench, five corners, in `signoff run signoff/jampll.toml` (README results) |
| Q9 | measure.phase_errors | unpaired reference edges were dropped, so a divider that stops mid-run still gave a residual | closed. phase_errors fails unless every reference edge from the first to half a period before the run's end has its own divider edge within half a period, with no spare divider edge | `make test` (tests/test_measure.py: a divider that stops halfway, one skipped edge, one extra edge) |
| Q10 | loop bench | it started at the exact lock vctrl with ideal controller levels | closed. The loop starts as the silicon does after CLOSE: the band that the model's cold start picks on the plant fitted at the corner, vctrl held by the pump's own preset until CLOSE, the reference 2 ns early; each controller level from a kit buffer cell (sky130_fd_sc_hd__buf_2); the run length from the model; the specification's two-run form where the whole run would pass 30 minutes | `signoff run signoff/jampll.toml` (loop bench, five corners), see the README's results |
| Q11 | benches, docs, CI | deck-computed figures without known-answer tests; scratch figures in comments and notes; untrue comments; div.sp at 10 steps a cycle; CI parsed the verdict line | closed. Figures in tested Python: the detector (benches/pfd_post.py), the pump (benches/pump_post.py), the ring (benches/ring_post.py), the gate and divider (benches/chain_measure.py), the loop (step_error_pct, count and sign checks), the jitter (benches/jitter.py); div.sp at 50 steps a ck cycle; pll_lf's and pll_bias's comments made true; `.ci/run` judges `signoff run` by its exit status | `make test` (tests/test_ring_post.py, test_gate_measure.py, test_div_measure.py, test_jitter.py, test_jitter_flat.py, test_merge_parallel.py among them) |
