# jampll design review table

Findings of the plan's design review (the jampll design review of the architecture, findings R1 to R9)
and of the second review of the plan (cases S1 to S3), each with its status in this tree and the run
that shows it closed or will show it. "Open" means the part or its test is not built yet; every open
item also stands in `signoff/pending`.

## First review (R1 to R9)

| finding | subject | status | run that shows it closed |
|---|---|---|---|
| R1 | band search ends one band low; CHECK rejects it | open: the controller and the model are not built | `model` bench (cal_fail count over ring curves shifted by one band step, every ratio and corner) and a cocotb case; the ring bench already prints `overlap_min_pct` for the design overlap of 45 % |
| R2 | ref and div edges coincide in lock; reaction to reference loss ran on the lost reference | open: the controller is not built. The detector's `rst` input that clears its memory is built (`pll_pfd`) | `logic` bench: steady lock of 10,000 cycles with div skew swept +-300 ps; reference stop at each skew (ref_loss_cycles); stop inside CLOSE |
| R3 | the ring outruns the divider | built: TSPC ÷2 and first 2/3 cell on nfet_01v8_lvt (their PFETs are pfet_01v8: the kit's lvt PFET has models at L < 0.35 µm only from W = 5 µm, too much clock load); the `div` command bench (`benches/pll.py div`) runs the ring deck at the corner, then counts the divider at eight frequencies from band 0 at vctrl 0 to 1.15 × band 7 at vdd | `div` bench at every corner: count_errors, f_max_ghz beside f_bot_ghz and f_top_ghz; the model's miscount above the divider's top is not built |
| R4 | nothing returned to the band search | partly built: the pump's window comparators (vlo, vhi) exist | cocotb cases 24 → 16, 16 → 24, drift, vctrl held at a rail (controller and model not built) |
| R5 | the gate's enable came unsynchronised into the ck domain | built: two-flop synchroniser on ck's falling edge inside `pll_gate`, and the ring stops with ck low. The `gate` bench sweeps en across a whole ck period (16 phases, 2 ps steps within ±20 ps of the falling edge, 5 ps near the rising edge, 4 ps over the first flop's sampling instant) at 1.2 GHz: min_pulse_pct 48.6–49.7 % over the five corners (`signoff sim signoff/jampll.toml gate`, schematic, 2026-12-20) | closed for the gate's own bench; the ring + gate + buffer deck that drops both enables at 20 phases is not built yet, and the ring's stop with ck low has no deck of its own yet |
| R6 | bias noise drives the ring's frequency | partly built: band units always on and steered, their mirror gate low-passed (about 45 kHz), with a start-up bypass (`byp`). Open: the bias's output noise is S_I/I² ≈ 1.7e-13 /Hz at 1 MHz at tt (the bias bench's .noise, same run: 10^-12.78), far above the plan's 1e-16, which a 10 µA mirror with a few hundred mV of headroom cannot reach (docs/failures/bias-output-noise.md); the jitter budget's bias line must be recomputed from the measured figure and the band filter | the ring deck's `bias_sens` and the `jitter` bench (neither built) |
| R7 | constant-gm temperature swing | built in `pll_bias`: a V_GS/R branch on ib_cp and ib_ring; the bias bench printed I(125 °C)/I(-40 °C) − 1 of 1.4 % (ss) to 5.7 % (ff) for those two outputs, against 58–62 % for the plain constant-gm outputs (`signoff sim signoff/jampll.toml bias --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, schematic, 2026-12-20); their level still moves with the resistor corner, 9.1 µA (ss_cold) to 12.6 µA (ff_hot) | `bias` bench; the model's bw and pm at all five corners (not built); ring coverage on the extracted ring (not built) |
| R8 | the whole transistor loop's cost | measured: `make loop-cost` gave 1054.5 s of one ngspice thread per simulated µs at tt (about 500 MOSFETs, 50 steps a 1.2 GHz cycle), and the loop bench took 1446–1820 s for its loop and 33–39 minutes in all a corner; the two-run form's settling run (behavioural ring, divider, gate and buffer fitted to the corner's ring deck) is built into `benches/pll.py` and sets the transistor run's length; its ten-cycle transistor run is not built, since the whole loop runs at every corner | closed: `make loop-cost`, `loop` bench at every corner (README, results) |
| R9 | first count began before vctrl reached vmid; start-up times typed in | partly built: the pump's preset driver (0.57–0.91 mA) and the pump bench's `preset_settle_ns` with the real filter; the bias bench prints `startup_us` (0.15–0.22 µs over the five corners, same bias run). Open: preset settling is 0.85–1.62 µs for vctrl over the five corners (`signoff sim signoff/jampll.toml pump`, same day) and longer for C2's node, above the plan's 0.5 µs, because C2 sits behind R2 (R2·C2 ≈ 290 ns); the cold-start budget's line must use the measured time | the model's cold start printing its parts (not built) |

## Second review of the plan (S1 to S3)

Each case was read against the plan and held for it.

| case | subject | status | run that shows it closed |
|---|---|---|---|
| S1 | The band-current filter (50 kHz, about 3.2 µs) had no bypass control and no bench timed the ring's start-up, so a search could count a ring that is still speeding up. | Built in part: `pll_ring` has a `byp` input that shorts the filter's resistor while it is high; the controller is to hold `byp` through BIAS and release it at BIAS's end. Not built: the ring deck that times the frequency's settling from bias_en with the release included, and the use of that time in the model and the controller's wait. | a ring start-up deck (bias + ring from `en`, byp released) printing the settling time; the model's cold start and the RTL's BIAS wait reading it |
| S2 | When the reference returns, `refloss` can release its overrides one or two div cycles after the first edge, while `seq` is still in LOCKED, so the gate passes an unlocked clock. | Rule for the controller (not built): `refloss` latches its overrides of hold, gate_en and lock until `seq` has entered CLOSE and acknowledges; the output stays closed from loss to relock. | logic bench case: gate_en low at every cycle from loss to relock |
| S3 | The clock gate had no reset, so flops that power up holding 1 pass one or two start-up pulses when the ring first starts. | Built: `pll_gate` has `rstn` (wired to ring_en in `jampll_core`) that clears both synchroniser flops and the latch while the ring is stopped. | `gate` bench case (d): flops and latch started at 1, rstn low, ck stopped; no output pulse until en is raised and synchronised |
