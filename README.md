# jampll

jampll is the clock IP for the forwarded clock of a die-to-die link: an integer-N charge-pump PLL on
SKY130 at 1.8 V that turns a 50 MHz reference into 0.8, 1.0 or 1.2 GHz (N = 16, 20, 24) for the
transmit clock lane (100 fF). It is delivered as a hard macro: eight analog blocks as hand-written
ngspice subcircuits on the kit's devices (`circuits/`), the ring among them drawn in Magic and simulated
from its extracted layout (`layout/`), a SystemVerilog controller (`rtl/`,
`jampll_ctrl`) with its self-checking cocotb bench (`tb/`), and a sampled model fitted at each corner
(`model/`).

What sets it apart, and is in this first loop: a phase-frequency detector with a missed-edge memory, so
that it has no gain-inversion region (beyond ±2π it holds UP or DN fully on with the right sign), and a
charge pump whose current is set by the same ratio bits as the divider (Icp = 10 µA × N), so that the loop
gain Icp·Kvco/N does not move with the ratio.

If you integrate the IP, read its datasheet first (`doc/datasheet.md`): pins, registers, start-up, results and the model in Python.

## Block diagram

```
             ┌──────────────── jampll_core (transistors) ──────────────────────────────────────────┐
 ref_clk ──► │ pll_pfd ─up/upb,dn/dnb─► pll_cp ─icp─► pll_lf ─vctrl─► pll_ring ─ck─► pll_gate ─► pll_buf ─┼─► clk_out
             │   ▲ div, rst             ▲ p1:0,hold,preset  │vlo,vhi       ▲ band2:0,en,byp ▲ gate_en,   │   (100 fF)
             │   │                      │                   │              │                │ rstn=ring_en│
             │   └────── pll_div (TSPC ÷2 → 2/3 → 2/3 → TFF ÷2) ◄─ck────┘                                 │
             │  pll_bias (constant-gm core, flat outputs) ─► one 10 µA current to the pump and to the ring  │
             └──────▲──────────────────────────────────────────────────────────────────────┬──────────────┘
                    │ bias_en ring_en byp band p hold preset pfd_rst div_rstn gate_en      │ div, vlo, vhi
             ┌──────┴──────────── jampll_ctrl (SystemVerilog, rtl/) ◄──────────────────────┘
 APB3 ◄────► │ regs (pclk) · seq, lockdet (ref) · refloss (div) · synchronisers            │──► lock, ref_lost
             └──────────────────────────────────────────────────────────────────────────────┘
```

Blocks (one a file in `circuits/`, wired by `circuits/jampll_core.spice`):

| block | ports | what it is |
|---|---|---|
| `pll_bias` | vdda vss en ib_cp ib_ring ib_div ib_pfd | β-multiplier (res_high_po) with start-up; ib_ring adds a V_GS/R branch for a current flat in temperature, and its output pair (W/L 64/4) stays saturated on the ring's own diode at ss_cold; ib_cp comes from a cell of its own, (Vsg of an lvt PFET − Vgs of an NFET)/R, whose voltage follows the process corner as the resistor does, so that the pump's current holds over the paired corners (not at the crossings: see below) |
| `pll_pfd` | vddd vss ref div rst up upb dn dnb | tri-state detector with pending-edge memories (UP = qu or mu, DN = qd or md), each edge taken once, and a C-element reset through a transistor delay, 330 to 580 ps so that the pump has settled before a pulse ends: no gain inversion |
| `pll_cp` | vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi | current-steering pump, (4 + p0 + 2·p1) × 40 µA, two-stage matched switch drive, unity-gain dummy buffer sinking 320 µA, hold (tristate), preset (vdd/2), window comparators (vlo 0.306 vdd, vhi 0.722 vdd) |
| `pll_lf` | cp vco vss | C1 ∥ (R2 + C2), R3–C3; cap_mim_m3_1 and res_high_po |
| `pll_ring` | vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp | three current-fed lvt stages on one rail; a band bank of degenerated PFET units (filtered mirror gate, bypassed by `byp`) and a keep-alive source the rail directly, with a band-scaled V-to-I of vctrl; AC-coupled slicer restorers for a duty near 50 %; a stopped-state clamp (an lvt switch and diode) that holds the rail at its running level, so that a start does not kick the band filter's gate; en stops the stage at once, so ck's last pulse ends whole, and the restorers hold ck low about 2 ns later |
| `pll_div` | vddd vss ck p0 p1 rstn div | TSPC ÷2 → two 2/3 cells (Vaucher) → toggle flip-flop ÷2 |
| `pll_gate` | vddd vss ck en gck rstn | two-flop synchroniser on ck's falling edge, then a latch clock gate; `rstn` (the ring's enable) clears the flops at once and the gate latch in ck's low phase, so a stop never cuts a pulse |
| `pll_buf` | vddd vss in out | tapered inverter chain into the 100 fF lane |

Two ports go beyond the plan's table, both from the second review of the plan (`doc/design_review.rst`, S1 and
S3): the ring's `byp` and the gate's `rstn`, each added last so that the plan's port order is kept.

## Results

The figures below come from the fresh-clone `.ci/run` of commit 37b9754 with an empty HOME
(2026-12-22, started 23:18, 8 cores). That run covers the five corners of the locked limits: tt; ss at
1.71 V and ff at 1.89 V, each at −40 and 125 °C; resistors and capacitors at their matching corner. The
ring is the extracted layout, with its parallel units merged (`make extract`). Every other block is its
schematic. The controller runs as RTL in the logic bench and is routed by the flow bench. Both configurations ended in SIGNOFF PASS: every row
of `signoff/jampll.toml` was met (26 of 26 items), its three faults were caught, and `signoff/ring.toml`
passed DRC, LVS, extraction, extracted_range_high and its layout fault. The stretch row duty_cycle was
missed (it gates nothing). The table is generated by `doc/results_table.py` from that run's `values.csv`
of each configuration, kept together in `doc/runs/ci_37b9754_values.csv`:

    .venv/bin/python doc/results_table.py doc/runs/ci_37b9754_values.csv signoff/jampll.limits.toml signoff/ring.limits.toml

"Worst" is the corner nearest the limit (for a row with two bounds, nearest either). A row with
samples lists the sample.

| row | limit | worst | corner | range over the corners run | bench | from |
|---|---|---|---|---|---|---|
| range_low | ≤ 0.8 GHz | 0.475 GHz | ff_hot | 0.3029 … 0.475 | `ring` deck | extracted ring |
| range_high | ≥ 1.2 GHz | 1.319 GHz | ss_hot | 1.319 … 2.045 | `ring` deck | extracted ring |
| band_overlap | ≥ 10 % | 34.72 % | ss_hot | 34.72 … 51.62 | `ring` deck | extracted ring |
| no_runt | ≥ 40 % | 44.37 % | ss_hot | 44.37 … 49.26 | `gate` command | extracted ring, schematic gate and buffer |
| ref_loss_flag | ≤ 8 cycles | 7 cycles | tt |  | `logic` command | RTL in Icarus against the model |
| hold_tristate | ≤ 20 ns | 0.5271 ns | ss_hot | 0.3008 … 0.5271 | `pump` deck | schematic |
| cold_start | ≤ 15 us | 12.11 us | tt | 12.11 … 12.11 | `model` command | model fitted to the block decks |
| bandwidth_low | ≥ 1 MHz | 1.549 MHz | ff_cold | 1.549 … 1.809 | `model` command | model fitted to the block decks |
| bandwidth_high | ≤ 3.5 MHz | 2.38 MHz | ss_cold | 1.661 … 2.38 | `model` command | model fitted to the block decks |
| phase_margin | ≥ 45 deg | 46.25 deg | ff_cold | 46.25 … 50.45 | `model` command | model fitted to the block decks |
| jitter | ≤ 12 ps | 3.59 ps | ff_hot | 2.86 … 3.59 | `jitter` command | estimate from the extracted ring's sensitivities and device noise |
| lock_typical | ≤ 1 % | 0.1146 % | tt |  | `loop` command | transistors, extracted ring |
| lock | ≤ 1 % | 0.1146 % | tt | 0.037 … 0.1146 | `loop` command | transistors, extracted ring |
| model_agreement | ≤ 20 % | 5.645 % | ss_cold | 2.236 … 5.645 | `loop` command | model against transistors |
| ref_spur | ≤ -35 dBc | -66.68 dBc | ff_cold | -87.05 … -66.68 | `loop` command | transistors, extracted ring |
| power | ≤ 16 mW | 3.824 mW | tt |  | `loop` command | transistors, extracted ring |
| no_gain_inversion | ≤ 0 cycles | 0 cycles | tt | 0 … 0 | `pfd` deck | schematic |
| divider_count | ≤ 0 cycles | 0 cycles | tt | 0 … 0 | `div` command | extracted ring, schematic divider |
| pump_window | ≤ 10 % | 6.039 % | tt | 1.792 … 6.039 | `pump` deck | schematic |
| logic_failures | ≤ 0 cases | 0 cases | tt |  | `logic` command | RTL in Icarus against the model |
| logic_cases | ≥ 8 cases | 38 cases | tt |  | `logic` command | RTL in Icarus against the model |
| reset_unknowns | ≤ 0 outputs | 0 outputs | tt |  | `logic` command | RTL in Icarus |
| setup_slack | ≥ 0 ns | 0.1571 ns | tt |  | `flow` command | routed controller |
| hold_slack | ≥ 0 ns | 0.1019 ns | tt |  | `flow` command | routed controller |
| routed_clean | ≤ 0 violations | 0 violations | tt |  | `flow` command | routed controller |
| static_phase_error (stretch) | ≤ 150 ps | 41.98 ps | tt sample 15 | 2.516 … 41.98 | `offset` deck | schematic, mismatch |
| duty_cycle (stretch) | 48 … 52 % | 45.93 % (missed) | tt sample 4 | 45.93 … 51.27 | `duty` command | extracted ring, schematic gate and buffer, mismatch |
| extracted_range_high | ≥ 1.2 GHz | 1.319 GHz | ss_hot | 1.319 … 2.045 | `ring` deck of `signoff/ring.toml` | extracted ring |

static_phase_error comes from the `offset` deck, on the schematic with mismatch. pll_pfd drives pll_cp at
N = 24, fed by its own pll_bias, into pll_lf, whose capacitors start at 0.514 vdd, midway between the window
comparators' thresholds. ref and div come from 100 ohm sources with 80 ps edges, and the controller's
levels through kit buffer cells. Each sample runs three static phases (div edge minus ref edge) of two
reference cycles each, from a cleared detector: −20 ps, +20 ps, and the phase at which the line through
those two gives zero charge. The net charge into the filter over each run's second cycle is integrated,
and the phase at which it is zero is interpolated between the neighbouring phases of opposite charge, or
extrapolated by at most 2.6 ps where none bracket it (`benches/offset_post.py`). The figure is that
phase's magnitude, for that drive only. div's 80 ps edge is faster than the divider's own output, and
the divider's slower edge moves the zero-charge phase further from zero (the design review, "Review of
the loop at lock", Y2), so the macro's static phase error is larger than these figures. The loop bench's
transistor run, with div from pll_div, writes its phase error at each compared edge to
`phase_error.txt` in its run folder, and no row reads it. The row names no corners, so signoff draws
its 20 samples at tt alone, and CI runs 20 decks. The table gives the five corners, each from `signoff sim
signoff/jampll.toml offset --corner C` with its 20 samples, and the figure without mismatch from the same
command with `--samples 0` (commit 98c96eb, 2026-12-23, CPU-s by `/usr/bin/time`). Near lock the charge
per ps of phase is 0.96 to 1.01 times the pump's setting of 240 µA (the runs without mismatch).

| corner | worst, ps | crossing over the samples, ps | without mismatch, ps | CPU-s, 20 samples |
|---|---|---|---|---|
| tt | 30.33 | −30.33 … 20.56 | −9.77 | 262 |
| ss_hot | 57.71 | −57.71 … 9.95 | −28.67 | 257 |
| ss_cold | 58.31 | −58.31 … 12.58 | −31.91 | 273 |
| ff_hot | 25.51 | −18.81 … 25.51 | 2.97 | 270 |
| ff_cold | 33.92 of 19 samples | −8.23 … 33.92 | 7.03 | 307 |

At ff_cold sample 11 gave no figure: its crossing lay at about +20.2 ps, so the third phase fell 0.17 ps
from the second, and the two charges nearest the crossing, both within 0.1 fC of zero, did not rise with
phase, which `benches/offset_post.py` refuses (`signoff/pending`, offset-extrapolation).

The loop bench took its whole form (every block on transistors, from the preset start) at every corner.
Each run times its own reference with `stop`, `alter` and `resume`, in place of a pre-run. The pump's
preset now releases both halves of its divider from one edge. Before that, vctrl stepped by +44 mV as
CLOSE released the preset at tt (`doc/failures/pump-preset-release-step.md`). model_agreement at tt
went from 10.23 % to 4.10 % (`signoff sim`, 2026-12-22). In the CI run above it is 2.24 to 5.65 % over
the five corners. With the detector's longer reset it read 3.40 (ff_cold) to 8.17 % (tt)
(`signoff sim signoff/jampll.toml loop`, five corners, 2026-12-23, on the tree of commit cd9350d, whose
circuits are those of 98c96eb). At tt the transistor loop's first undershoot runs about 170 ps, 7 % of
the step, past the model's, and it settles about 33 ps from the model's balance, on the detector and
pump's own static phase error. The charge per ns of phase between 0.6 and 3 ns, 1.7 % lower than with
the first-cut reset in a deck of the detector and pump alone, does not account for the undershoot, and
its cause was not traced further.

The model bench's bandwidth and phase margin take the loop as it is at lock. The detector and pump's
gain there is the slope of the pump's charge per reference cycle against phase at the balance point,
which the fit reads at each ratio from the lock gain deck (`benches/lock_gain.sp`: pll_pfd driving pll_cp,
fed by pll_bias, into pll_lf, with ref and div through kit buffers, seven runs a ratio of which five lie
within 30 ps of the balance, figures by `benches/lock_gain_post.py`). The bench prints that gain over the
setting and over the pump's DC current (`lock_gain_ratio_nN`, `lock_gain_over_dc_nN`), and
`transfer_gain_ratio`, the detector's transfer over ±0.8 periods that the model's time-domain pulses keep
for cold start, relock and the loop bench's phase step. The two agree within 3 % at every corner, so the
time-domain model keeps its fit. The lock deck costs about 120 to 190 CPU-s a corner. The first-cut
detector's reset was shorter than the pump takes to settle, and its gain at lock was 1.3 to 1.7 times
the setting (`doc/failures/pfd-pump-gain-near-lock.md`).

The fit also reads the ring's lag behind vctrl at every lock point from an AC run of the ring with its
rail held at the running level, and puts it in the pole in front of the ring, as the loop bench's model
does (`doc/failures/model-ring-lag.md`). One `signoff sim signoff/jampll.toml model` at the five corners
(2026-12-23, commit 98c96eb) gave:

| corner | lock gain over the setting, N = 16 / 20 / 24 | bandwidth_low | bandwidth_high | phase_margin | longest lag at a judged lock point |
|---|---|---|---|---|---|
| tt | 1.023 / 1.033 / 1.034 | 1.556 MHz | 1.992 MHz | 48.53 deg | 15.39 ns |
| ss_hot | 0.987 / 0.988 / 0.992 | 1.626 MHz | 1.790 MHz | 50.45 deg | 11.20 ns |
| ss_cold | 0.993 / 1.006 / 1.022 | 1.817 MHz | 2.392 MHz | 48.77 deg | 12.65 ns |
| ff_hot | 1.025 / 1.016 / 1.014 | 1.570 MHz | 1.636 MHz | 49.97 deg | 9.57 ns |
| ff_cold | 1.032 / 1.031 / 1.040 | 1.551 MHz | 2.107 MHz | 46.26 deg | 14.56 ns |

The least margin is 46.26° at ff_cold, at N = 24 in band 4, whose lock point (0.582 V) sits low in the
window, where the lag grows fast. Without the lag the margin is 54.1 to 56.8° (the bench prints both).
The supply and temperature crossings of each process are in `doc/crossings.md` (`make crossings-loop`).

The duty bench (`duty` command, `benches/duty.py` with `benches/duty.sp`) reads the stretch row
duty_cycle on the extracted ring, with schematic gate and buffer, pll_bias, pll_lf and the divider on
ck, into the 100 fF lane. Each run is one mismatch sample at the corner's 1.2 GHz point. The band and
pump-node voltage come from the bench's own search on its deck, which you can rerun with
`DUTY_SEARCH=1 signoff sim signoff/jampll.toml duty --corner C --samples 0`. Each sample trims the pump
node on a 50-step probe until ck is within 0.5 % of 1.2 GHz. The ring starts under byp, which falls at
8 ns, and the bench reads 8 periods from 15 ns at 200 steps a cycle. duty_pct is the period farthest
from 50 %. `doc/failures/duty-bench-step-and-start.md` compares this start with byp held 0.5 µs, and
200 steps with 50. signoff runs a row with samples at the typical corner only, so CI runs the 20 samples
at tt. In the runs of `signoff sim signoff/jampll.toml duty --corner C` (2026-12-22, 20 samples a
corner), duty_pct spans 45.93 … 51.27 % at tt, 41.57 … 48.42 at ss_hot, 42.54 … 49.31 at ss_cold,
44.16 … 50.03 at ff_hot and 48.20 … 52.66 at ff_cold. The row misses at every corner
(`doc/failures/duty-cycle-under-mismatch.md`). A run costs 16 to 31 CPU-s, its probe included. The 20
samples of a corner took 335 to 452 CPU-s under `/usr/bin/time` (353 at tt, which is CI's share), and
1,933 for the five corners.

Three findings of the benches that no row judges, and on which nothing fails:
- The jitter bench reads each kick's shift 7 cycles after it, while the shift is still settling.
  Extrapolating the tail puts the rail's sensitivity about 0.6 % higher than read (jitter bench runs,
  2026-12-22).
- `layout/merge_parallel.py` writes a group of parallel units as one device with m=N and no mult=N, and
  the schematics' own m= groups do the same. The kit scales mismatch by sqrt(l w mult), so such a group
  draws one unit's mismatch for all N units, and the duty and offset benches overstate mismatch there.
  Two tt duty samples rerun with mult=N moved duty_pct by 0.02 and 0.09 points (`signoff sim`,
  2026-12-22, `doc/failures/duty-cycle-under-mismatch.md`).
- The div bench reads byp_release_step_mv −18.77 mV at ss_cold (band 7 at vdd, byp released 8 ns after
  the start). The bench does not judge it, since it measures the frequency on ck in each run. The ring
  deck fails such a point above 3 mV and reruns it with byp held 1 µs.

![lock transient](doc/plots/lock_transient_loop_ff_cold.png)

The plots come from the CI pre-run of ed16fc5, on the extracted ring as it was before the clamp repair:
- `doc/plots/lock_transient_loop_ff_cold.png`: phase error per reference cycle (the whole transistor loop
  and the fitted model from the same start) and vctrl. It is the loop bench at ff_cold from the preset
  start, the corner whose whole run then stayed under 30 minutes (`benches/plots.py lock`, from the loop
  folder).
- `doc/plots/ring_tuning_tt.png`: the ring's eight bands fed by `pll_bias`, ring deck at tt
  (`benches/plots.py ring`, from the ring log).
- `doc/plots/phase_noise_by_source_<corner>.png`: phase noise by source at 1.2 GHz, an estimate from
  simulated sensitivities and device noise (`benches/jitter.py plot`, from the jitter folders).

`doc/swaps.md`: the lock re-run as each
block was swapped from behavioural to transistors (first loop).

The controller (`rtl/jampll_ctrl.sv` and its blocks, each flop with an asynchronous reset; read by Icarus
-g2012 and by Yosys's read_slang) has 38 cocotb cases in `tb/logic_cases.py`:
- cold start at each ratio, each compared with the model's over BIAS to the lock declaration (it fails
  beyond two reference cycles);
- rings shifted by ±¼ and ±½ band step at each ratio;
- ratio changes both ways while locked, and a RATIO write in each of BIAS's last four cycles;
- reference stops at −300, 0 and +300 ps of div skew, inside CLOSE, in SEARCH and PICK, at each of
  ACQUIRE's first six cycles, in STOP and in CAL_FAIL;
- two divider sweeps from 10 to 160 MHz, loop open and closed, with ±20 ps of jitter and every other Gray
  code captured one sample late: no false hold or ref_lost, and the flag within 8 div cycles;
- 10,000 cycles of steady lock with the skew swept ±300 ps;
- a search that cannot succeed (a ring at half speed), and an override band that cannot reach the target;
- band override, power-down, refused register writes, drift to either rail, relock request, and loss of lock;
- a reset test that reads every output at every edge of reset and of the 100 reference cycles after it.

The reference-loss detector reads a 3-bit Gray count of reference cycles through two flops on both edges
of div. Eight equal samples in a row flag ref_lost and hold the pump in every state in which the divider
runs, so no divided clock that the ring can make (about 12 to 156 MHz) aliases into a false flag. A loss
during SEARCH or PICK restarts from PRESET. The configuration and status buses cross between pclk and ref
by a request and acknowledge handshake, so any pclk frequency serves (`doc/controller.md`). The flow's
constraints that the Gray count needs are in `doc/flow-constraints.md`.

Planted faults are `[[fault]]` entries of `signoff/jampll.toml` and `signoff/ring.toml`. Each is a patch
in `tests/faults/` that signoff applies to a copy, and its first lines say that it is a deliberate test bug.

| fault | where | caught by |
|---|---|---|
| R2 on the wide res_high_po body with the length computed for the narrow one, so half its value | `pll_lf` | `model` bench at tt (`signoff sim`, as the fault's command), phase_margin: 32.6° against 45° (38.6° without the ring's lag) |
| Group C's UP mirror of the pump with half its fingers | `pll_cp` | `pump` bench, pump_window |
| refloss releasing its overrides on the first reference edge seen, without the sequencer's acknowledge | `rtl/jampll_refloss.sv` | `logic` bench, logic_failures (six stop cases) |
| the rail wire vtop ends 1 um short of the core | `layout/ring.tcl` | LVS of `signoff/ring.toml` |

The detector's planted fault (the DN memory's clear taken from its own memory) was caught in the CI run of
2026-12-20. It left the list for the pump's, because of the fault part's time.

## CI's cost

A CI machine may have two cores, and CI's limit is 7,200 s, so the whole run must stay within 8,000
CPU-s. `.ci/run` prints each step's CPU seconds (user and system of every process it waited for) and wall
time, and the whole run's at its end. Each command bench prints its own `cpu_s`.

The fresh-clone `.ci/run` of 37b9754 (2026-12-22, empty HOME, 8 cores) used **18,716 CPU-s** in 2,736 s:
venv 21, tests 22, layout 9, `signoff run signoff/jampll.toml` 18,420 (its faults 284 s of wall time) and
`signoff run signoff/ring.toml` 243. That is more than twice the 8,000 that the whole run may use, so
`ci-cpu` stays in `signoff/pending` (`doc/failures/ci-cpu-budget.md` gives the three rounds of cuts and
why the budget is out of reach with the loop's whole transistor run at five corners). The command benches'
own `cpu_s` in that run are below. A second fresh-clone run, of e82a579 (documentation changes after
37b9754, 2026-12-23), also ended in SIGNOFF PASS on both configurations and used 19,402 CPU-s in 2,899 s,
so the whole run's CPU moves by about 4 % from run to run. A third, of 7e73a56 (the review's small mends, 2026-12-23), also ended in SIGNOFF PASS on both and used 17,502 CPU-s in 2,533 s. The fresh-clone
run of 53a7320 (the static phase error's documents, 2026-12-24, this machine) also ended in SIGNOFF PASS
on both and used 45,951 CPU-s in 6,456 s. Every command bench's own `cpu_s` in it was 1.9 to 3.3 times
its figure below, the div bench's too (804 at tt), though its script and cells did not change after
37b9754, so the rise looks like the machine's CPU rather than the design. A fresh-clone run of fa3bca7
(the pending list's pruning) ended the same way in 46,231 CPU-s and 6,501 s. CI's own run of fa3bca7 did
not land: it was cut off at 7,200 s as `signoff run signoff/ring.toml` was ending, after
`signoff run signoff/jampll.toml` had passed in 6,970 s and 51,034 CPU-s. The loop bench's whole form took
45 to 64 minutes a corner there and ran last, so the bench now takes the two-run form at every corner
(`doc/failures/ci-run-past-two-hours.md`). The fresh-clone run of 74463bf, which has it, used
44,407 CPU-s in 6,085 s (venv 28, tests 32, layout 12, `signoff run signoff/jampll.toml` 43,917 in 5,814 s
(its spec part 5,254 s, its faults 559 s) and `signoff run signoff/ring.toml` 418; both ended in SIGNOFF
PASS, every row met).

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| loop | 1,436 | 1,015 | 1,461 | 1,461 | 1,256 |
| model | 352 | 398 | 517 | 424 | 353 |
| gate | 355 | 287 | 274 | 320 | 395 |
| div | 241 | 269 | 300 | 265 | 307 |
| jitter | 262 | 250 | 247 | 247 | 259 |
| logic | 239 | | | | |
| flow | 444 | | | | |
| duty, 20 samples | 421 | | | | |

The deck benches print no CPU of their own. One `signoff sim` of each under `/usr/bin/time`
(2026-12-22, shared machine) gave: ring 97 CPU-s at tt and 213 to 308 at the other corners, pfd 434 at
tt, pump 17 to 22, bias 11, and offset 99 for its 20 samples at tt. The loop bench is about 6,600 of
the whole.

Since the run of 29df6a5 (17,978 CPU-s), this round cut and added:
- The R2 fault runs the model bench at tt alone, as its command, where the row's fault reran it at all
  five corners: the fault check took 466 CPU-s (`signoff run --only faults` on that fault alone), against
  about 1,700 for the five corners.
- The specification's last parts were added: the controller's flow (444 CPU-s), the duty bench (421 for
  its 20 samples at tt) and the offset bench (about 99).
- The model bench's lag deck costs 1 to 2 CPU-s a corner, and the pump's release run about 1 a pump deck.
- Several benches' own `cpu_s` read above those of the run of 29df6a5 (the gate bench 255 → 355 at tt,
  the model bench 259 → 352). Their fill runs and the model's new deck account for part of it, and the
  rest was not traced.

Levers, each measured at tt with `/usr/bin/time` around `signoff sim signoff/jampll.toml BENCH --corner tt`
(2026-12-22, with the machine shared by other runs, so about ±10 %):

| lever | deck | CPU-s a run, before → after | runs a CI | saved a CI |
|---|---|---|---|---|
| DC sweeps outside the kit's compatibility mode (no gmin stepping at every point) | pump | 227 → 82 | 26 | about 3,770 |
| KLU | pump | 82 → 62 | 26 | about 520 |
| KLU | pfd | 570 → 485 | 5 | about 425 |
| KLU | gate | 683 → 478 | 5 | about 1,025 |
| KLU | div | 414 → 351 | 5 | about 315 |
| each bench fits only what it uses | loop, jitter | the ring deck's 72 runs and the pump deck no longer run in the loop and jitter benches | 10 | not measured alone |
| the fit's own pump and detector decks, the start-up decks' ring stopped until 0.5 µs before byp's release and run 0.7 µs after it | model | 407 → 280 | 10 | about 1,270 |
| the same decks, and no start-up decks, whose record no logic case reads | logic | 692 → 241 | 2 | about 900 |
| three kick transients in place of four, and the detector's transfer over ±0.9 periods in the fit | jitter | 313 → 252 | 5 | about 300 |
| one copy of the pump, moved onto the filter for the preset run (`doc/failures/pump-idle-preset-copy.md`) | pump | 54 → 22 | 10 (the bench and its fault), and each fit's pump deck | about 320 in the bench and its fault |
| `signoff/ring.toml`'s ring bench runs the one point that its row reads (`benches/ring_high.sp`) | ring, in `signoff/ring.toml` | 97 → 6 | 5 | about 720 (957 → 234 over the five corners, see "The drawn ring") |

The model's fit prints each deck's CPU seconds in the bench's log. The model bench took 326 CPU-s at
ff_cold, 395 at ff_hot and 470 at ss_cold, of which the ring deck took 109, 224 and 313 (`signoff sim`,
2026-12-22). At ff_hot and ss_cold the ring deck runs one or two of its points again with byp held 1 µs,
and each such run costs about 100 CPU-s (`doc/failures/model-fit-cost.md`).

If the pump deck's DC sweeps ever need the compatibility mode again, the fallback is one DC sweep a
copy of the pump, each point started from the previous one, which gave 40 gmin steppings in place of 341.

Where the other decks spend their time (tt, 2026-12-22, `signoff sim` and the decks by hand with ngspice's
`rusage`), so that you need not look again:
- Ring deck (97 CPU-s at tt, 213 to 308 where a start needs byp held 1 µs). A point runs at its maximum
  step of 50 a cycle from start to stop, so its cost is its length, and each 1 µs rerun costs about
  100 CPU-s. The operating point takes 0.02 s of a point's 2 s.
- Detector deck (434 CPU-s at tt, 265 transients). A 100 ns static run takes 1.07 s: 919 time points and
  194 rejected, 3.8 Newton iterations each, three quarters of it in the devices. A third of the points sit
  at the 300 ps maximum step and two thirds within a nanosecond of the 20 edges of ref and div, about 30
  an edge at trtol = 1. The operating point takes 0.012 s. One run in place of many would simulate the
  same edges. Setting the edges by `alter` in place of `alterparam` and `reset` gave 417 CPU-s against
  434, inside the machine's spread, and its other step sequence moved gain_err_pct from 0.432 to 0.423,
  so it was not kept.
- Device bypass (`.options bypass=1`) is not used: the detector deck took 384 CPU-s with gain_err_pct at
  0.455, and the ring deck took 158 CPU-s in place of 97 with power_mw 20 % high.
- Bias deck: 11 CPU-s.

The gate and div benches were cut next. In the gate bench the deck places each burst of the enable
sweep itself, on the run's own ck (it stops ahead of the burst, reads ck's last edges and moves
gate_en's pulse there), so the pre-run that gave ck's edges for the sweep's whole length is gone, and
the stop part (case (c) and R5's shut-down) runs after the sweep in the same run. The phases reached
still scatter by up to about 0.8 ps, so at some corners a second run fills the gaps over the limit
(`doc/failures/gate-sweep-coverage.md`). In the div bench each probe ends after three periods of ck
(the top's first, and the others with steps for the top), the counting runs check three whole periods
a ratio with 8 periods allowed for the divider's latency, the closed gate's buffer and lane are left
out, and the stand-in runs leave out the ring's bias and filter. Every case, phase limit, point and
ratio is as before.

CPU-s of `signoff sim signoff/jampll.toml BENCH --corner C` under `/usr/bin/time` (user and system),
2026-12-22, the machine shared with other runs (about ±15 %). "Before" is the tree of commit 38e3af3.
The gate bench's runs at tt, ss_cold, ss_hot and ff_cold include a fill run (11, 2, 6 and 7 bursts).

| bench | tree | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| gate | before | 428 | 471 | not run | not run | 536 |
| gate | after | 271 | 269 | 233 | 260 | 314 |
| div | before | 328 | not run | 340 | not run | 394 |
| div | after | 253 | 240 | 269 | 245 | 283 |

The time points of every run together, which the machine's load does not move, went from 127,963 to
76,680 for the gate bench at tt and from 118,471 to 93,093 for the div bench.

The jitter bench reads the ring's ISF from three kick transients (+q, −q and +2q). The unkicked ring's
edges are read from them at zero charge, so no fourth, unkicked transient is run, and h is still the odd
part of the ±q runs. The fit's detector runs stop at ±0.9 periods, because the fit reads
no point at or beyond a whole period. The bench before and after these two changes, one corner at a time
(user and system CPU from `/usr/bin/time` around `signoff sim signoff/jampll.toml jitter --corner
CORNER`, 2026-12-22, the machine shared with other runs):

| corner | CPU-s, before → after | rms_ps, before → after |
|---|---|---|
| tt | 313 → 252 | 3.1218 → 3.1218 |
| ss_hot | 380 → 276 | 3.3323 → 3.3323 |
| ss_cold | 340 → 262 | 2.8599 → 2.8600 |
| ff_hot | 342 → 290 | 3.5899 → 3.5899 |
| ff_cold | 381 → 273 | 2.8728 → 2.8729 |

Every other figure of the bench stays within 0.1 %, except the ISF's two checks and rail_h_ripple_pct
at ff_cold (0.88 → 0.89, its last printed digit). isf_nonlinearity_pct
reads 5 to 17 % lower (2.74 → 2.61 at tt, limit 20 %), because the +2q run's departure is now read
against the extrapolated edges, in which a cubic term of the kicks counts two thirds as much. For the
same reason isf_settle_spread_mrad moves by −2.4 to +9.0 %. The three transients take about two thirds
of what remains, and their kicks cannot come closer (`doc/failures/jitter-kick-spacing.md`).

The fresh-clone `.ci/run` of 208ae54 (2026-12-22, empty HOME) used 33,241 CPU-s and 5,155 s of wall time, four
times the 8,000 CPU-s that the whole run may use; `signoff/pending` lists it as `ci-cpu`. That run failed
because the ring deck's run of band 0 at 0.55 V aborted at ff_hot on ngspice's last step, which also
left the model bench without a figure there (`doc/failures/ring-deck-last-step.md`, mended since: the
ring and model benches at ff_hot then met every row, `signoff sim`, 2026-12-22, phase margin 55.3°).

The loop bench chooses its form from the fit's own CPU and the whole transistor deck's length at
1,098 CPU-s a simulated µs (the least of the five corners in the fresh-clone CI run of fa3bca7,
2026-12-24), against the specification's 30 minutes a corner of one thread (1,800 CPU-s). At that rate
every corner is past it (2,600 to 3,500 CPU-s estimated; in that run the whole form took 2,714 to 3,792
CPU-s and 45 to 64 minutes a corner), so CI's loop bench takes the specification's two-run form at every
corner. The settling run (behavioural ring on the band's settled curve, divider, gate and buffer; bias,
detector, pump and filter on transistors) starts from the preset start, and the lock rows take its
residual; it runs for twice the model's settling time from that start and the 22 cycles that it reads
(`doc/failures/ci-run-past-two-hours.md`). The transistor loop, started in lock after the ring's start
under byp, runs 31 compared edges in lock and then 12 more after the reference steps 2 ns early. It
shows the count and the first correction's sign, gives power_mw and spur_dbc over the 20 cycles in lock
before the step, and the model is compared with it over the 12 cycles after the step. The two runs go
side by side. Each run times its own reference from the divider's first edge (ngspice's `stop`, `alter`
and `resume`, `doc/failures/loop-pre-run-cost.md`).

Each cell gives the whole form, from the fresh-clone CI run of fa3bca7, then the two-run form, from the
fresh-clone CI run of 74463bf (both 2026-12-24, this machine, eight benches side by side, extracted
ring). The residual is the whole transistor loop's in the first and the settling run's in the second:

| corner | lock residual, whole / two-run | model_agreement | ref_spur, dBc | power, mW | cpu_s | wall, s | two-run: fit, settling run, transistor run (CPU-s) |
|---|---|---|---|---|---|---|---|
| tt | 0.1287 / 0.3390 % | 8.165 / 3.059 % | −81.38 / −62.25 | 3.825 / 3.826 | 3,792 / 3,130 | 3,850 / 2,734 | 601, 779, 1,746 |
| ss_hot | 0.1415 / 0.2516 % | 5.092 / 7.615 % | −75.46 / −53.75 | 3.417 / 3.417 | 2,714 / 2,655 | 2,701 / 2,525 | 520, 543, 1,589 |
| ss_cold | 0.1165 / 0.3402 % | 5.408 / 8.657 % | −77.28 / −54.74 | 3.262 / 3.261 | 3,705 / 3,032 | 3,730 / 2,610 | 488, 824, 1,717 |
| ff_hot | 0.3569 / 0.1268 % | 7.608 / 6.566 % | −66.62 / −62.60 | 4.708 / 4.708 | 3,582 / 3,101 | 3,584 / 2,778 | 623, 722, 1,753 |
| ff_cold | 0.1478 / 0.5296 % | 3.403 / 3.278 % | −63.30 / −60.78 | 4.390 / 4.389 | 3,051 / 3,249 | 3,058 / 3,111 | 625, 570, 2,051 |

The two-run form reads its spur on 20 cycles in lock that the loop's pull-in towards its static phase
error still moves (13 to 35 ps peak to peak, `loop_lock_pp_ps`), so it reads −54 to −63 dBc where the
settled whole run read −63 to −81 dBc; both are far inside −35 dBc. Its settling run met its own settling
test (0.5 % of the start) at four corners, at ss_cold after 2.78 µs. At ff_cold its last windows read
0.53 %: the behavioural divider's edges, placed on 50 ps steps, wander by a few ps there (−6 to −17 ps
over its last 50 cycles). `make loop-whole` runs the whole form
at one corner; the table's whole-form figures are its recorded results.

## The drawn ring

`pll_ring` is the one drawn block. `layout/ring.tcl` draws it by hand in Magic from the kit's device
generators (`make layout`, into `build/layout/pll_ring.gds`), in two parts placed side by side:
- The band bank (`pll_ring_bank`, 251.8 x 89.1 um). Its PFET units sit in one row symmetric about the ib
  diode (b2 b1 b0 keep-alive | diode | keep-alive b0 b1 b2, each group halved, a dummy at each end). The
  V-to-I's lvt units sit in a row of their own, the diode and the base output interleaved. The unit source
  resistors, the band filter's resistor (a serpentine of 18 segments of 25 um) and its MIM (5 units) lie
  along the top.
- The ring core (`pll_ring_core`, 89.6 x 35.0 um). The three stages are side by side at a 6.48 um pitch.
  Each has its series switch and en device in its column, and each ring node is one met2 track across the
  three columns, so that the nodes are alike. The three restorers are alike, each facing its coupling MIM.
  The rail MIM, the clamp and the en logic are on the left. The ring PFETs sit in their own n-well on vtop.
- Every device has the generator's guard ring. Only vss taps the substrate.

The block is 348.4 x 92.2 um: `pll_ring.area_um2` = 32,122. `signoff/ring.toml` (kind analog, the locked
ring limits) judges it alone: DRC (the kit's KLayout deck and Magic's full rules), LVS against
`circuits/pll_ring.spice`, extraction, and extracted_range_high on the ring bench at the five corners.
That row reads band 7 at vdd − 0.45 V alone, so its bench runs that point alone (`benches/ring_high.sp`,
figures by `benches/ring_post.py --high`): the ring deck's circuit, start under byp and gate check, with a
step no longer than the ring deck's. Where the start's gate step needs byp held 1 µs (ss_cold and ss_hot),
that one run costs about 100 CPU-s; elsewhere the bench costs about 6. The two decks, each by `signoff
sim` at one corner (2026-12-22, machine shared, CPU-s by `/usr/bin/time`):

| corner | f_high_ghz, ring deck / high-end deck | CPU-s, ring deck / high-end deck |
|---|---|---|
| tt | 1.64034 / 1.64048 | 97 / 6 |
| ss_hot | 1.31891 / 1.31926 | 213 / 99 |
| ss_cold | 1.45476 / 1.45476 | 308 / 116 |
| ff_cold | 2.04517 / 2.04517 | 122 / 7 |
| ff_hot | 1.79964 / 1.79976 | 217 / 6 |
The extraction's wiring capacitance is `pll_ring.wiring_fF` = 2,533 fF in all:
- ring nodes x0, x1, x2: 17.8, 17.4, 16.7 fF;
- slicer inputs: about 7.2 fF each;
- vtop: 229 fF;
- the band filter's gate net: 664 fF, 437 fF of it to vdda.

Magic writes one device for each drawn unit and finger: 362 devices. `make extract` writes the netlist that
every bench simulates: signoff's extraction, with each set of parallel units merged into one device with
m = N by `layout/merge_parallel.py` (118 devices, the same wiring capacitors; tested in
`tests/test_merge_parallel.py`). Unmerged units cost the ring deck 2.7 times its CPU time. `signoff/ring.toml`
and `signoff/jampll.toml` name that netlist as the cell's `extracted`, which signoff matches against the
schematic.

While the ring is stopped, its clamp (an lvt switch, xmcs, and an lvt diode) holds the rail at its
running level. The first drawn clamp had a regular NFET switch, which left the rail about 0.4 V high at
ss_cold and the band units in triode, so each start kicked their filtered gate by 44 to 49 mV and the
ring deck, which reads a few nanoseconds after a start, read the ring 6 to 7 % fast
(`doc/failures/ring-clamp-triode.md`). The ring bench now starts each point under byp, prints the gate's
step over the start, and fails above 3 mV. The table below predates that repair.

Drawn, the ring ran 20 to 23 % slower than its schematic, and missed 1.2 GHz at ss_hot
(doc/failures/ring-extracted-slow.md). Its starving currents are now about 1.22 times the first plan:
- 18 keep-alive units and 11, 22, 44 band units of 3.33 uA;
- the V-to-I's degeneration at 0.8 times.

The schematic against the extracted layout, ring bench, same circuit (the schematic has no wire loads):

| corner | f_low_ghz schematic / extracted | f_high_ghz schematic / extracted | extracted / schematic at f_high | band_overlap % schematic / extracted | ring power mW schematic / extracted |
|---|---|---|---|---|---|
| tt | 0.520 / 0.375 | 2.163 / 1.641 | 0.76 | 44.4 / 44.8 | 1.16 / 1.26 |
| ss_hot | 0.431 / 0.321 | 1.738 / 1.395 | 0.80 | 34.8 / 35.4 | 1.18 / 1.30 |
| ss_cold | 0.426 / 0.294 | 2.181 / 1.630 | 0.75 | 42.6 / 42.9 | 0.84 / 1.02 |
| ff_cold | 0.651 / 0.452 | 2.770 / 2.049 | 0.74 | 51.0 / 51.5 | 1.40 / 1.60 |
| ff_hot | no figure / 0.472 | no figure / 1.793 | | no figure / 43.1 | no figure / 2.10 |

The sources of the two columns:
- Schematic: `signoff sim signoff/ring.toml ring --corner C --schematic` at commit 9e315b5, 2026-12-21. At
  ff_hot that run stopped on "timestep too small" at vctrl's source: the bare schematic, with no
  capacitance of its own on the series switches' nodes, did not converge there. The benches simulate only
  the extracted netlist.
- Extracted: the CI pre-run of ed16fc5.

The layout's planted fault (tests/faults/ring_vtop_wire_short.patch: the rail wire ends 1 um short of the
core) fails LVS.

![ring layout](doc/plots/ring_layout.png)

`doc/plots/ring_layout.png`: the drawn ring, bank on the left and core on the right (`make layout-png`,
KLayout, from the built GDS).

## Controller flow

`make flow` runs `jampll_ctrl` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform sky130hd) into `build/flow/`: `flow/run.sh` points the flow at `flow/config.mk`
and `flow/constraint.sdc`, then `flow/power.tcl` reads the routed design. The reports are in
`build/flow/reports/` (`6_finish.rpt`, `5_route_drc.rpt`, `7_power.rpt`), and the metrics and logs in
`build/flow/logs/`. The flow repairs and times two libraries in one run, slow
(sky130_fd_sc_hd__ss_n40C_1v60) and fast (ff_n40C_1v95), with a 5 % derate. The kit has no library at
the locked corners' 1.71 and 1.89 V, and at 1.60 V the cold slow library is the slower one. The clocks
are ref_clk at 20 ns, div at 5.5 ns and pclk at 10 ns, which covers an APB host of up to 100 MHz. The
crossings are those of `doc/flow-constraints.md`.

The `flow` bench of `signoff/jampll.toml` runs the same script in its own folder and reads its figures
from those reports. Its run by `signoff sim signoff/jampll.toml flow` (2026-12-22, NUM_CORES=2, on the
controller with both half-cycle paths mended):

| figure | value |
|---|---|
| setup_slack_ns | 0.157 |
| hold_slack_ns | 0.102 |
| route_violations | 0 |
| ctrl_power_mw | 1.52 |
| ctrl_area_um2 (die) | 34,408 |
| ctrl_cell_area_um2 | 15,525 |
| cpu_s | 463 |

The first runs missed setup by 6.25 ns on two paths that the RTL gave half a clock period, from
lockdet's falling-edge count into the sequencer and within refloss. lockdet now registers its count on
ref's rising edge, and refloss forms its newest-sample compare on div's rising edge
(`doc/failures/ctrl-flow-half-cycle-paths.md`). The power is read at the typical library in lock at
N = 24. div and ref run at 50 MHz, pclk at 100 MHz with the bus idle, and every data net toggles at 0.1
of ref's cycles. With the macro's 3.824 mW at 1.2 GHz (the power row, loop bench at tt, both supplies),
the clock IP takes about 5.3 mW. The datasheet's power table gives the parts that are measured alone. The
flow used 545 CPU-s at NUM_CORES=2 and 1,334 at NUM_CORES=8 (the machine shared
with other runs), where global placement alone takes 632 CPU-s in place of 11. The bench therefore runs
at 2.

## Tools the project needs

- **signoff**, the project's sign-off command (installed on the machine; `signoff help`). It runs every
  bench at the five corners of the locked limits and judges each figure. Only a run whose last line is
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which CI prints.
- ngspice (45) with the SKY130 kit under `$PDK_ROOT`; Magic (the ring's layout script, and signoff's DRC,
  LVS and extraction, with Netgen and KLayout); Icarus Verilog (`iverilog`, for the controller's
  bench; `.ci/run` installs Debian's package where it is missing); Python 3 with numpy, scipy,
  matplotlib, pytest and cocotb (installed into `.venv` by `make venv`).

## Two commands on a fresh machine

    make loop     # sets up .venv, draws and extracts the ring, then the loop bench at typical
    make test     # sets up .venv, then the tests of the measurement code

`make loop CORNER=ss_hot` runs another corner. Every target that simulates the ring builds its layout
and extraction first. Other targets:
- `make ring`, `pump`, `pfd`, `div`, `gate`, `bias`, `model`, `jitter`: one bench at `CORNER`;
- `make logic`: the controller's bench, at tt;
- `make loop-whole`: the loop bench in its whole form (every block on transistors from the preset start)
  at `CORNER`, which CI's loop bench no longer takes (about an hour a corner on one thread);
- `make loop-cost`: one thread's CPU seconds per simulated µs of the whole loop;
- `make swaps`: the lock re-run as each block is swapped from behavioural to transistors;
- `make layout`, `make extract`, `make layout-png`: the drawn ring, the netlist that the benches simulate,
  and its picture;
- `make ring-settled`: the ring deck's readings against the ring started as the controller starts it and
  read 12 µs later, at the five corners (`settled/ring_settled.toml`, about three hours on two cores);
- `make crossings`: each block's shortest bench at seven corners between the locked ones
  (`crossings/crossings.toml`, `doc/crossings.md`);
- `make crossings-loop`: the model and pump benches at the supply and temperature crossings of tt, ss
  and ff (1.71 and 1.89 V, −40 and 125 °C), for the loop's bandwidth and margin (`doc/crossings.md`);
- `make signoff`: the whole sign-off, as CI runs it.

CI is `.ci/run`. None of `make loop-whole`, `make ring-settled`, `make crossings` and `make crossings-loop`
is part of it.

## Layout of the tree

| folder | what it holds |
|---|---|
| `circuits/` | the blocks, one a file, and the core that wires them |
| `layout/` | the ring's layout script (`ring.tcl`), the merge of the extracted netlist's parallel units (`merge_parallel.py`), the layout's PNG writer |
| `benches/` | ngspice decks, `pll.py` (loop and model benches), `gate.py`, `divrange.py` and `duty.py` (driven by the ring, figures in `chain_measure.py`), `jitter.py`, the post scripts of the ring, pump, detector, bias and offset decks, `ring_settled.py`, `measure.py`, `logic.py`, `plots.py`, behavioural models |
| `flow/` | the controller's stock OpenROAD flow (`run.sh`, `config.mk`, `constraint.sdc`, `power.tcl`) and its bench (`bench.py`) |
| `rtl/` | the controller (`jampll_ctrl`), its blocks, and `jampll_pkg.sv`, the constants that the RTL and the model both read |
| `tb/` | the controller's cocotb cases around the model |
| `model/` | the sampled model (`loop.py`), its fit from the block decks (`fit.py`), its bench (`bench.py`), the filter's sizing (`filter.py`) |
| `signoff/` | the configurations (`jampll.toml`, the whole loop; `ring.toml`, the drawn ring alone), the locked limits, the pending list |
| `settled/`, `crossings/` | the two configurations that run outside CI |
| `doc/` | the datasheet (`datasheet.md`) and its table generator, the review table (`design_review.rst`), the crossing runs, the controller's notes, the design-failure notes, the plots, and the values of the CI run that the results name (`runs/`) |
| `tests/` | pytest of the measurement code and the model, with its cases, and the planted faults (`tests/faults/`) |
