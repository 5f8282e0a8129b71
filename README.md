# jampll

jampll is the clock IP for the forwarded clock of a die-to-die link: an integer-N charge-pump PLL on
SKY130 at 1.8 V that turns a 50 MHz reference into 0.8, 1.0 or 1.2 GHz (N = 16, 20, 24) for the
transmit clock lane (100 fF). It is delivered as a hard macro: eight analog blocks as hand-written
ngspice subcircuits on the kit's devices (`circuits/`), a SystemVerilog controller (`rtl/`,
`jampll_ctrl`) with its self-checking cocotb bench (`tb/`), and a sampled model fitted at each corner
(`model/`).

What sets it apart, and is in this first loop: a phase-frequency detector with a missed-edge memory, so
that it has no gain-inversion region (beyond ±2π it holds UP or DN fully on with the right sign), and a
charge pump whose current is set by the same ratio bits as the divider (Icp = 10 µA × N), so that the loop
gain Icp·Kvco/N does not move with the ratio.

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
| `pll_bias` | vdda vss en ib_cp ib_ring ib_div ib_pfd | β-multiplier (res_high_po) with start-up; ib_ring adds a V_GS/R branch for a current flat in temperature; ib_cp comes from a cell of its own, (Vsg of an lvt PFET − Vgs of an NFET)/R, whose voltage follows the process corner as the resistor does, so that the pump's current holds over the paired resistor corners |
| `pll_pfd` | vddd vss ref div rst up upb dn dnb | tri-state detector with pending-edge memories (UP = qu or mu, DN = qd or md), each edge taken once, and a C-element reset through a transistor delay: no gain inversion |
| `pll_cp` | vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi | current-steering pump, (4 + p0 + 2·p1) × 40 µA, two-stage matched switch drive, unity-gain dummy buffer sinking 320 µA, hold (tristate), preset (vdd/2), window comparators (vlo 0.306 vdd, vhi 0.722 vdd) |
| `pll_lf` | cp vco vss | C1 ∥ (R2 + C2), R3–C3; cap_mim_m3_1 and res_high_po |
| `pll_ring` | vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp | three current-fed lvt stages on one rail; a band bank of degenerated PFET units (filtered mirror gate, bypassed by `byp`) and a keep-alive source the rail directly, with a band-scaled V-to-I of vctrl; AC-coupled slicer restorers for a duty near 50 %; a stopped-state clamp on the rail; en stops the stage at once, so ck's last pulse ends whole, and the restorers hold ck low about 2 ns later |
| `pll_div` | vddd vss ck p0 p1 rstn div | TSPC ÷2 → two 2/3 cells (Vaucher) → toggle flip-flop ÷2 |
| `pll_gate` | vddd vss ck en gck rstn | two-flop synchroniser on ck's falling edge, then a latch clock gate; `rstn` (the ring's enable) clears the flops at once and the gate latch in ck's low phase, so a stop never cuts a pulse |
| `pll_buf` | vddd vss in out | tapered inverter chain into the 100 fF lane |

Two ports go beyond the plan's table, both from the second review of the plan (`docs/review.md`, S1 and
S3): the ring's `byp` and the gate's `rstn`, each added last so that the plan's port order is kept.

## Results

All figures below are from the schematic (no block is drawn yet) or from the sampled model fitted to the
schematic's block decks, at the five corners of the locked limits (tt; ss at 1.71 V and ff at 1.89 V, each
at -40 and 125 °C, resistors and capacitors at their matching corner). They come from one whole run of
`.ci/run` on a fresh clone (the CI pre-run) of this tree at commit e8b81f4, on 2026-12-21: SIGNOFF OPEN,
every measured row met, the three planted faults caught, 6092 s in all. The commits after it change only
the docs. "Worst" is the
corner nearest the limit. Rows not met, or whose bench is not built yet, stand in `signoff/pending`.

| row (locked limits) | limit | worst figure | corner | all five corners | bench | from |
|---|---|---|---|---|---|---|
| range_low | ≤ 0.8 GHz | 0.529 GHz | ff_hot | 0.338 … 0.529 | `ring` deck, figures by benches/ring_post.py | schematic |
| range_high | ≥ 1.2 GHz | 1.421 GHz | ss_hot | 1.421 … 2.323 | `ring` deck | schematic |
| band_overlap | ≥ 10 % | 36.1 % | ss_hot | 36.1 … 51.9 | `ring` deck | schematic |
| no_runt | ≥ 40 % | 46.07 % | ss_hot | 46.07 … 48.84 | `gate` command: pll_bias → pll_ring at its 1.2 GHz lock point → pll_gate → pll_buf into 100 fF; enable sweep, ordered shut-down, and the ring stopped under an open gate | schematic |
| ref_loss_flag | ≤ 8 cycles | 6 | tt | | `logic` (cocotb on Icarus around the model fitted at tt) | model + RTL |
| hold_tristate | ≤ 20 ns | 0.528 ns | ss_hot | 0.301 … 0.528 (UP and DN, both window ends) | `pump` deck, fed by pll_bias | schematic |
| cold_start | ≤ 15 µs | 11.30 µs | all | 11.30 at every corner and ratio (5.0 BIAS wait + 2.22 search + 2.76 pick and CHECK + 0.04 acquire + 1.28 two lock windows) | `model` | model |
| bandwidth_low | ≥ 1 MHz | 1.450 MHz | ss_hot | 1.450 … 2.018 | `model` | model |
| bandwidth_high | ≤ 3.5 MHz | 2.466 MHz | ss_cold | 1.757 … 2.466 | `model` | model |
| phase_margin | ≥ 45° | 49.99° | ss_cold | 49.99 … 54.0 | `model` | model |
| jitter | ≤ 12 ps | 4.13 ps | ff_hot | 3.41 … 4.13 (tt 3.59, ss_hot 3.96, ss_cold 3.51, ff_cold 3.41) | `jitter` command: the ring's ISF from 48 charge kicks, .noise at 24 bias points of the cycle for each source, each shaped by the loop of the model that the bench fits at its corner | estimate from schematic sensitivities and device noise |
| lock_typical | ≤ 1 % | 0.142 % | tt | | `loop` (two-run form at tt: the larger of the settling run and the transistor loop) | schematic |
| lock | ≤ 1 % | 0.697 % | ff_hot | 0.109 … 0.697 | `loop` (table below) | schematic |
| model_agreement | ≤ 20 % | 15.6 % | ss_cold | 10.0 … 15.6 | `loop`: the model's phase_step against the transistor run from the same start | model and schematic |
| ref_spur | ≤ -35 dBc | -74.9 dBc | ff_cold | -89.8 … -74.9 | `loop`, last 20 reference cycles of the transistor run | schematic |
| power | ≤ 16 mW | 3.55 mW | tt | (2.98 … 4.44 at the others) | `loop`, last 20 reference cycles, vdda + vddd, 100 fF lane | schematic |
| no_gain_inversion | 0 cycles | 0 | all | 0 | `pfd` deck: offsets ±0.5 … ±40 %, static sweep ±(2π − 1 ns … 2π + 1 ns) in 20 ps steps, figures by benches/pfd_post.py | schematic |
| divider_count | 0 cycles | 0 | all | 0, up to 1.15 × f_top (2.87 GHz at ff_cold) | `div` command (benches/divrange.py): the ring's own ck from band 0 at 0 V to band 7 at vdd, a stand-in with the ring's measured duty and edges above its top | schematic |
| pump_window | ≤ 10 % | 6.04 % | tt | 1.79 … 6.04 | `pump` deck, fed by pll_bias, from P × 40 µA | schematic |
| logic_failures | 0 cases | 0 | tt | | `logic` | model + RTL |
| logic_cases | ≥ 8 cases | 32 | tt | | `logic` | model + RTL |
| reset_unknowns | 0 outputs | 0 | tt | | `logic` (Icarus reset test) | RTL |
| setup_slack, hold_slack, routed_clean | | not built | | | `flow` | |
| static_phase_error (stretch) | ≤ 150 ps | not built under mismatch | | | `offset` | |
| duty_cycle (stretch) | 48 … 52 % | not built under mismatch | | | `duty` | |

Other figures of the same run:
- Ring: ck's duty at the point nearest 1.2 GHz is 48.6 … 51.0 % (ring deck). At the gate bench's lock point it is 48.6 … 51.1 % on ck and 46.4 … 50.7 % on clk_out. Kvco is 311 … 672 MHz/V over the bands. The lock margin from vlo/vhi is 134 … 331 mV.
- Pump: the matched-pulse net charge is 2.4 … 7.4 ps equivalent (target 50). Preset settling is 0.85 … 1.62 µs.
- Detector: its reset pulse is 163 ps (ff_cold) … 274 ps (ss_hot).
- Start-up: the ring is within 1 % of its deck 2.00 … 3.35 µs after bias_en in the step case (byp released at 4 µs), and 0.10 … 0.55 µs after ring_en in the ramp case.
- The model's search over 63 shifted rings a corner: cal_fail_count 0 and check_rejects_reachable_count 0 at every corner (review R1).

The whole-loop bench starts as the silicon does after CLOSE: the band that the controller's search picks
on the model fitted at that corner, vctrl held at vdd/2 by the pump's own preset until CLOSE releases
preset, hold and pfd_rst together, the reference 2 ns early, and every controller level from a kit buffer
cell (sky130_fd_sc_hd__buf_2). Its run length comes from the model. Where the whole transistor run would
pass 30 minutes at 1054.5 s of one thread per simulated µs, it takes the specification's two-run form: a
settling run from the preset start with a behavioural ring (the band's measured curve), divider, gate and
buffer, the rest on transistors; then the whole transistor loop alone, started at the band's lock point
with the reference stepped 2 ns early, which shows the count (24 clk_out edges in every divided period)
and the first correction's sign, and gives power, spur and the model comparison. Each figure names its run.

| corner | band | start (MHz off) | form | residual (run) | step_error vs model | spur | power | first correction | loop bench wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | +31.1 | two runs | 0.142 % (settling), 0.053 % (transistors) | 10.5 % | −81.2 dBc | 3.55 mW | +36.6 mV | 2451 s |
| ss_hot | 6 | −14.1 | two runs | 0.323 % (settling), 0.115 % (transistors) | 14.0 % | −75.6 dBc | 3.17 mW | +49.4 mV | 2503 s |
| ss_cold | 5 | −18.6 | two runs | 0.549 % (settling), 0.223 % (transistors) | 15.6 % | −89.4 dBc | 2.98 mW | +37.0 mV | 2499 s |
| ff_hot | 3 | +17.0 | two runs | 0.697 % (settling), 0.024 % (transistors) | 10.0 % | −89.8 dBc | 4.44 mW | +35.0 mV | 1987 s |
| ff_cold | 2 | −3.6 | whole run, 1.29 µs | 0.109 % (whole) | 12.0 % | −74.9 dBc | 4.07 mW | +61.4 mV (first pulse) | 2298 s |

The spur is read from the spectrum of clk_out over the last 20 reference cycles of a noiseless run: it is
the deterministic ripple's spur only. The settling runs' residual (behavioural ring, from the preset start)
is the larger at every two-run corner: the run length comes from the model's settling time, and the
behavioural loop settles more slowly than the model (0.14 … 0.70 % against 1 %). It moves from run to run
with the band's measured curve (the CI pre-run of b26ea74 read 0.36 … 0.69 %): the behavioural divider's
edges fall on 50 ps steps (docs/failures/loop-behavioural-divider-quantisation.md).

CI's time: the pre-run's spec part took 4837 s and its fault part 1217 s, 6092 s in all against CI's
7200 s. The loop benches are the longest (1987 … 2503 s a corner, the transistor run 1543 … 2125 s of it);
the model benches took 856 … 1127 s a corner with eight benches sharing the machine. The model fault's five
model runs, two at a time, set the fault part's length. CI's own run of commit 511816b took 5934 s for its
spec part and did not end its fault part within the two hours. Since then the ring deck steps by the
frequency that it measures, the pump's comparators are swept coarse then fine, the ramp start-up deck steps
up to 2 ns while the ring is stopped, and the loop bench runs its settling and transistor runs side by side
(docs/failures/ci-run-past-two-hours.md). CI aims at 30 minutes; it does not meet that.

![lock transient](docs/plots/lock_transient_loop_ff_cold.png)

`docs/plots/lock_transient_loop_ff_cold.png`: phase error per reference cycle (the whole transistor loop and
the fitted model from the same start) and vctrl, loop bench at ff_cold from the preset start, the corner
whose whole run stays under 30 minutes (drawn by `benches/plots.py lock` from the CI pre-run's loop folder).
`docs/plots/ring_tuning_tt.png`: the ring's eight bands fed by `pll_bias`, ring deck at tt (`benches/plots.py
ring`, from the CI pre-run's ring log). `docs/plots/phase_noise_by_source_<corner>.png`: phase noise
by source at 1.2 GHz, an estimate from simulated sensitivities and device noise (`signoff sim
signoff/jampll.toml jitter --corner <corner>`, schematic, 2026-12-21). `docs/swaps.md`: the lock re-run as each
block was swapped from behavioural to transistors (first loop).

The controller (`rtl/jampll_ctrl.sv` and its blocks, each flop with an asynchronous reset; read by Icarus
-g2012 and by Yosys's read_slang) has 32 cocotb cases in `tb/logic_cases.py`:
- cold start at each ratio;
- rings shifted by ±¼ and ±½ band step at each ratio;
- ratio changes both ways while locked;
- reference stop at −300, 0 and +300 ps of div skew, and inside CLOSE;
- 10,000 cycles of steady lock with the skew swept ±300 ps;
- a search that cannot succeed (a ring at half speed), and an override band that cannot reach the target;
- band override, power-down, refused register writes, drift to either rail, relock request, and loss of lock.

A lock lost to the rail check now sets STATUS's sticky loss of lock too (docs/failures/ctrl-rail-loss-of-lock.md).

Planted faults are `[[fault]]` entries of `signoff/jampll.toml`. Each is a patch in `tests/faults/` that signoff applies to a copy, and its first lines say that it is a deliberate test bug.
- R2 on the wide res_high_po body with the length computed for the narrow one, so half its value. It is caught by the `model` bench (phase_margin). On the fitted records of the b26ea74 pre-run, R2 halved gives 34 … 44° at the five corners; it was caught again in the e8b81f4 pre-run.
- Group C's UP mirror of the pump with half its fingers. It is caught by the `pump` bench (pump_window): 18.6 % at ss_hot, `signoff sim signoff/jampll.toml pump --corner ss_hot` on a patched copy, 2026-12-21, and in the e8b81f4 pre-run.
- refloss releasing its overrides on the first returning reference toggle. It is caught by the `logic` bench: the four reference-stop cases fail on the b26ea74 pre-run's tt record with the patch applied; it was caught again in the e8b81f4 pre-run.

The detector's planted fault (the DN memory's clear taken from its own memory) was caught in the CI run of 2026-12-20. It left the list for the pump's, because of the fault part's time.

## Tools the project needs

- **signoff**, the project's sign-off command (installed on the machine; `signoff help`). It runs every
  bench at the five corners of the locked limits and judges each figure. Only a run whose last line is
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which CI prints.
- ngspice (45) with the SKY130 kit under `$PDK_ROOT`; Icarus Verilog (`iverilog`, for the controller's
  bench; `.ci/run` installs Debian's package where it is missing); Python 3 with numpy, scipy,
  matplotlib, pytest and cocotb (installed into `.venv` by `make venv`).

## Two commands on a fresh machine

    make loop     # sets up .venv, then the whole transistor loop at typical: residual_pct, power_mw, run length, wall time
    make test     # sets up .venv, then the tests of the measurement code

`make loop CORNER=ss_hot` runs another corner. Other targets: `make loop-cost` (seconds per simulated µs of
the whole loop), `make swaps` (the lock re-run as each block is swapped from behavioural to transistors),
`make ring`, `pump`, `pfd`, `div`, `gate`, `bias`, `model`, `jitter` (one bench at `CORNER`), `make logic` (the
controller's bench, at tt), `make signoff` (the whole sign-off, as CI runs it). CI is `.ci/run`.

## Layout of the tree

`circuits/` blocks and the core; `benches/` ngspice decks, `pll.py` (loop and model benches, cost,
swaps), `gate.py` and `divrange.py` (the gate and divider benches, driven by the ring; their figures in
`chain_measure.py`), `jitter.py` (the jitter estimate), `ring_post.py` (the ring bench's figures), `measure.py` (edges, phase error, residual, power, spur, step error), `pfd_post.py` and
`pump_post.py` (the detector's and the pump's figures from their decks' data), `ringstart.sp` (the ring's
start-up from bias_en), `logic.py` (the controller's bench), `plots.py` (the PNGs of `docs/plots`),
`behavioural/blocks.spice` (bench models with the blocks' ports); `rtl/` the controller (`jampll_ctrl`,
its blocks, and `jampll_pkg.sv`, the constants that the RTL and the model both read); `tb/` its cocotb
cases around the model; `model/` the sampled model (`loop.py`), its fit from the block decks (`fit.py`),
its bench (`bench.py`) and the filter's sizing (`filter.py`); `signoff/` configuration, locked limits,
pending list; `docs/` review table, design-failure notes, plots; `tests/` pytest of the measurement code
and the model, with its cases, and the planted faults (`tests/faults/`).
