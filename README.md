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
at -40 and 125 °C, resistors and capacitors at their matching corner), made on 2026-12-20 by one run of
`signoff run signoff/jampll.toml` on a fresh clone (`.ci/run`, the CI pre-run) of this tree as it stood
before its last controller change (CHECK's tolerance scaled with the ratio, docs/failures/ctrl-check-tolerance-ratio.md).
Two figures come from re-running parts of that run on its own fitted records with that change: the logic
bench's cocotb cases (on the record that the logic bench fitted at tt) and the model bench's figures (by
`python -m model.bench` on each corner's record); both are marked below. "Worst" is the corner nearest
the limit. Rows not met, or whose bench is not in this tree, stand in `signoff/pending`.

| row (locked limits) | limit | worst figure | corner | all five corners | bench | from |
|---|---|---|---|---|---|---|
| range_low | ≤ 0.8 GHz | 0.754 GHz | ff_cold | 0.529 … 0.754 | `ring` deck | schematic |
| range_high | ≥ 1.2 GHz | 1.531 GHz | ss_hot | 1.531 … 2.390 | `ring` deck | schematic |
| band_overlap | ≥ 10 % | 33.5 % | ss_hot | 33.5 … 49.2 | `ring` deck | schematic |
| no_runt | ≥ 40 % | 48.6 % | ss_hot | 48.6 … 49.7 | `gate` deck (fed a 50 % source clock: review Q6, pending ring-redesign) | schematic |
| ref_loss_flag | ≤ 8 cycles | 6 | tt | | `logic` (cocotb on Icarus around the model fitted at tt) | model + RTL |
| hold_tristate | ≤ 20 ns | 0.528 ns | ss_hot | 0.301 … 0.528 (UP and DN, both window ends) | `pump` deck, fed by pll_bias | schematic |
| cold_start | ≤ 15 µs | 8.80 µs | all | 8.80 at every corner and ratio (2.5 BIAS wait + 2.22 search + 2.76 pick and CHECK + 0.04 acquire + 1.28 two lock windows, tt) | `model` | model |
| bandwidth_low | ≥ 1 MHz | 1.29 MHz | ss_hot | 1.29 … 2.27 | `model` | model |
| bandwidth_high | ≤ 3.5 MHz | 2.52 MHz | ff_cold | 1.73 … 2.52 | `model` | model |
| phase_margin | ≥ 45° | 50.3° | ss_cold | 50.3 … 54.5 | `model` | model |
| jitter | ≤ 12 ps | not in this tree | | | `jitter` (on the ring's own line of work: pending) | |
| lock_typical | ≤ 1 % | 0.420 % | tt | | `loop`, whole transistor loop from the preset start | schematic |
| lock | ≤ 1 % | 0.499 % | ss_cold | 0.038 … 0.499 | `loop` (table below) | schematic |
| model_agreement | ≤ 20 % | 26.0 % (missed) | ss_hot | 5.4 (tt), 26.0 (ss_hot), 8.0 (ss_cold), 11.9 (ff_hot); ff_cold not printed (see below) | `loop`: the model's phase_step against the transistor run from the same start | model and schematic |
| ref_spur | ≤ -35 dBc | -60.7 dBc | ss_cold | -84.5 … -60.7 | `loop`, last 20 reference cycles of the transistor run | schematic |
| power | ≤ 16 mW | 3.13 mW | tt | (2.70 … 3.73 at the others) | `loop`, last 20 reference cycles, vdda + vddd, 100 fF lane | schematic |
| no_gain_inversion | 0 cycles | 0 | all | 0 | `pfd` deck: offsets ±0.5 … ±40 %, static sweep ±(2π − 1 ns … 2π + 1 ns) in 20 ps steps, figures by benches/pfd_post.py | schematic |
| divider_count | 0 cycles | 0 | all | 0, up to 1.15 × f_top (2.88 GHz at ff_cold) | `div` command (ring deck, then divider deck fed by a source: pending ring-redesign) | schematic |
| pump_window | ≤ 10 % | 6.04 % | tt | 1.79 … 6.04 | `pump` deck, fed by pll_bias, from P × 40 µA | schematic |
| logic_failures | 0 cases | 0 (re-run with the ratio-scaled CHECK; the pre-run read 1: docs/failures/ctrl-check-tolerance-ratio.md) | tt | | `logic` | model + RTL |
| logic_cases | ≥ 8 cases | 32 | tt | | `logic` | model + RTL |
| reset_unknowns | 0 outputs | 0 | tt | | `logic` (Icarus reset test) | RTL |
| setup_slack, hold_slack, routed_clean | | not built | | | `flow` | |
| static_phase_error (stretch) | ≤ 150 ps | not built under mismatch | | | `offset` | |
| duty_cycle (stretch) | 48 … 52 % | not built under mismatch | | | `duty` | |

Other figures of the same run: the pump's matched-pulse net charge 2.4 … 7.5 ps equivalent (target 50),
the dummy buffer's offset with DN alone 2.3 … 8.1 mV, preset settling 0.85 … 1.62 µs; the detector's reset
pulse 163 ps (ff_cold) … 274 ps (ss_hot); the ring's start-up within 1 % 0.80 … 1.85 µs after bias_en,
except 11.2 µs at ss_cold (review R9); the model's search over 63 shifted rings a corner:
check_rejects_reachable_count 0 at every corner (review R1).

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
| tt | 2 | −13.7 | whole run, 1.04 µs | 0.420 % (whole) | 5.4 % | −65.3 dBc | 3.13 mW | +10.3 mV | 1368 s |
| ss_hot | 4 | +16.1 | two runs (estimate 2257 s) | 0.214 % (settling), 0.040 % (transistors) | 26.0 % | −84.5 dBc | 2.85 mW | +64.8 mV | 2170 s |
| ss_cold | 3 | −8.8 | whole run, 0.94 µs | 0.499 % (whole) | 8.0 % | −60.7 dBc | 2.70 mW | +20.8 mV | 1352 s |
| ff_cold | 1 | +45.7 | whole run, 1.39 µs | 0.038 % (whole)* | not printed* | −82.3 dBc* | 3.38 mW* | +61.1 mV (first pulse)* | stopped* |
| ff_hot | 1 | −68.5 | two runs (estimate 1993 s) | 0.031 % (settling), 0.043 % (transistors) | 11.9 % | −80.9 dBc | 3.73 mW | +37.8 mV | 1871 s |

\* At ff_cold the pre-run's loop bench locked (phase errors +1.94 ns at the start, 15 ps static at the
end) but then stopped on its own check of the first correction's sign, read over five cycles, which a
start with a frequency error turns through zero (docs/failures/loop-preset-correction-sign.md); the check
now reads the first compared cycle's pulse. The starred figures were read again from that run's saved
waveforms with benches/measure.py and the new check; step_error_pct at ff_cold was not formed.

The spur is read from the spectrum of clk_out over the last 20 reference cycles of a noiseless run: it is
the deterministic ripple's spur only. Wall times are of that CI pre-run on eight cores shared by all its
benches. The model's step response misses the transistor loop's by 26 % at ss_hot (the row
model_agreement, pending): there the band's gain at the lock point is the lowest of the five corners
(214 MHz/V, ring deck), and the cause is not yet found.

![lock transient](docs/plots/lock_transient_loop_tt.png)

`docs/plots/lock_transient_loop_tt.png`: phase error per reference cycle (transistor loop and the
fitted model from the same start) and vctrl, loop bench at tt from the preset start (drawn by
`benches/plots.py lock` from that run's folder). `docs/plots/ring_tuning_tt.png`: the ring's eight bands
fed by `pll_bias`, ring deck at tt (`benches/plots.py ring`, first loop's run). `docs/swaps.md`: the lock
re-run as each block was swapped from behavioural to transistors (first loop).

The controller (`rtl/jampll_ctrl.sv` and its blocks; 238 flops, each with an asynchronous reset; read by
Icarus -g2012 and by Yosys's read_slang) has 32 cocotb cases in `tb/logic_cases.py`: cold start at each
ratio; rings shifted by ±¼ and ±½ band step at each ratio; ratio changes both ways while locked; reference
stop at −300, 0 and +300 ps of div skew and inside CLOSE; 10,000 cycles of steady lock with the skew swept
±300 ps; a search that cannot succeed (a ring at half speed: CAL_FAIL at 6.22 µs) and an override band
that cannot reach the target; band override; power-down; refused register writes; drift to either rail;
relock request; loss of lock. Each cold start locks in 9.64 µs of model time, each relock within 9.7 µs.

Planted faults (`[[fault]]` entries of `signoff/jampll.toml`; each a patch in `tests/faults/` that signoff
applies to a copy, whose first lines say that it is a deliberate test bug): the DN flop's memory clear
taken from its own memory (caught by the `pfd` bench, no_gain_inversion; caught in the CI pre-run), R2
drawn on the wide res_high_po body with the length computed for the narrow one, so half its value
(caught by the `model` bench, phase_margin: the model on the pre-run's fitted records gives 33 … 42° at
the five corners with R2 halved, and `signoff sim signoff/jampll.toml model --corner ff_hot` on a copy
with the patch applied read pm_min_deg 32.9), and refloss releasing its overrides on the first returning reference
toggle (caught by the `logic` bench: the four reference-loss cases fail on it, checked on the pre-run's
tt record). A first filter fault, R2 on the narrow body (twice its value), was dropped: it left the pump
bench's preset unsettled at the end of its record, so the model's fit stopped, which is no catch.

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
