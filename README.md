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
| `pll_cp` | vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi | current-steering pump, (4 + p0 + 2·p1) × 40 µA, two-stage matched switch drive, unity-gain dummy buffer sinking 320 µA, hold (tristate), preset (vdd/2), window comparators |
| `pll_lf` | cp vco vss | C1 ∥ (R2 + C2), R3–C3; cap_mim_m3_1 and res_high_po |
| `pll_ring` | vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp | three current-starved lvt stages, V-to-I of vctrl plus 3-bit steered band current (filtered mirror, bypassed by `byp`), keep-alive; stops with ck low |
| `pll_div` | vddd vss ck p0 p1 rstn div | TSPC ÷2 → two 2/3 cells (Vaucher) → toggle flip-flop ÷2 |
| `pll_gate` | vddd vss ck en gck rstn | two-flop synchroniser on ck's falling edge, then a latch clock gate; `rstn` (the ring's enable) clears them |
| `pll_buf` | vddd vss in out | tapered inverter chain into the 100 fF lane |

Two ports go beyond the plan's table, both from the second review of the plan (`docs/review.md`, S1 and
S3): the ring's `byp` and the gate's `rstn`, each added last so that the plan's port order is kept.

## Results

All figures below are from the schematic (no block is drawn yet) and from simulation in ngspice with
the kit's models at the five corners of the locked limits (tt; ss at 1.71 V and ff at 1.89 V, each at
-40 and 125 °C, resistors and capacitors at their matching corner). They were made on 2026-12-20 by
`signoff sim signoff/jampll.toml ring pump pfd gate div --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` and
`signoff sim signoff/jampll.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` (the same benches that
`signoff run` judges in CI). "Worst" is the corner nearest the limit. CI's own run (`.ci/run` on a fresh
clone, `signoff run signoff/jampll.toml`, the same day) gave the same worst figures for every met row and
ended in SIGNOFF OPEN: 12 of 25 rows met, the other 13 on the pending list.

| row (locked limits) | limit | worst figure | corner | all five corners | bench and run | from |
|---|---|---|---|---|---|---|
| range_low | ≤ 0.8 GHz | 0.754 GHz | ff_cold | 0.529 … 0.754 | `ring` deck | schematic |
| range_high | ≥ 1.2 GHz | 1.531 GHz | ss_hot | 1.531 … 2.390 | `ring` deck | schematic |
| band_overlap | ≥ 10 % | 33.5 % | ss_hot | 33.5 … 49.2 | `ring` deck | schematic |
| no_runt | ≥ 40 % | 48.6 % | ss_hot | 48.6 … 49.7 (start-up pulses 0 everywhere) | `gate` deck | schematic |
| ref_loss_flag | ≤ 8 cycles | not built | | | `logic` (controller not written) | |
| hold_tristate | ≤ 20 ns | 0.586 ns | ss_cold | 0.415 … 0.586 | `pump` deck | schematic |
| cold_start | ≤ 15 µs | not built | | | `model` (model not written) | |
| bandwidth_low / _high | 1 … 3.5 MHz | not built | | | `model` | |
| phase_margin | ≥ 45° | not built | | | `model` | |
| jitter | ≤ 12 ps | not built | | | `jitter` | |
| lock_typical | ≤ 1 % | 0.115 % | tt | | `loop` command, whole transistor loop | schematic |
| lock | ≤ 1 % | 0.345 % | ss_cold | 0.050 … 0.345 | `loop` command, whole transistor loop | schematic |
| model_agreement | ≤ 20 % | not built | | | `loop` (needs the model) | |
| ref_spur | ≤ -35 dBc | -69.8 dBc | ss_cold | -79.0 … -69.8 | `loop`, last 20 reference cycles | schematic |
| power | ≤ 16 mW | 2.72 mW | tt | (2.24 … 3.48 at the others) | `loop`, last 20 reference cycles, vdda + vddd, 100 fF lane | schematic |
| no_gain_inversion | 0 cycles | 0 | all | 0 | `pfd` deck (±5 … ±40 % offsets) | schematic |
| divider_count | 0 cycles | 0 | all | 0, up to 1.15 × f_top (2.88 GHz at ff_cold) | `div` command (ring deck, then divider deck) | schematic |
| pump_window | ≤ 10 % | 3.19 % | ss_cold | 2.29 … 3.19 | `pump` deck | schematic |
| logic_failures, logic_cases, reset_unknowns | | not built | | | `logic` | |
| setup_slack, hold_slack, routed_clean | | not built | | | `flow` | |
| static_phase_error (stretch) | ≤ 150 ps | not built under mismatch | | | `offset` | |
| duty_cycle (stretch) | 48 … 52 % | not built under mismatch | | | `duty` | |

Rows marked "not built" are unmet and stand in `signoff/pending` with their reasons, with the parts of
the specification not yet built (controller, model, jitter bench, ring layout, the four faults, flow,
datasheet).

The whole transistor loop (every block of `circuits/` through `jampll_core`, 100 fF on clk_out, the
reference through 100 Ω with 100 ps edges, the controller's static levels as sources) starts from the
band and vctrl that its own ring run gives for 1.2 GHz, with the reference 2 ns early (1.949 … 1.952 ns
at the first compared edge), and runs for 1.5 × the settling model's time plus 22 reference cycles:

| corner | band | vctrl at start | settling model | run | residual | static phase error (nominal) | spur | power | loop wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 0.938 V | 0.70 µs | 1.52 µs | 0.115 % | -57 ps | -73.2 dBc | 2.72 mW | 1680 s |
| ss_hot | 4 | 0.780 V | 0.92 µs | 1.86 µs | 0.110 % | -43 ps | -76.3 dBc | 2.44 mW | 1820 s |
| ss_cold | 3 | 0.881 V | 0.62 µs | 1.40 µs | 0.345 % | -134 ps | -69.8 dBc | 2.24 mW | 1564 s |
| ff_cold | 1 | 0.854 V | 0.48 µs | 1.19 µs | 0.082 % | -46 ps | -72.1 dBc | 3.10 mW | 1446 s |
| ff_hot | 1 | 1.145 V | 0.60 µs | 1.37 µs | 0.050 % | -39 ps | -79.0 dBc | 3.48 mW | 1487 s |

Static phase error here is the mean over the last 20 cycles of one nominal run (div edge minus ref
edge), not the stretch row's figure, which needs 20 mismatch samples. The spur is read from the
spectrum of clk_out over the last 20 reference cycles of a noiseless run: it is the deterministic
ripple's spur only. Wall times are for one ngspice thread with eight such runs sharing the machine.

![lock transient](docs/plots/lock_transient_loop_tt.png)

`docs/plots/lock_transient_loop_tt.png`: phase error per reference cycle and vctrl, loop bench at tt
(above; drawn by `benches/plots.py lock` from that run's folder). `docs/plots/ring_tuning_tt.png`: the ring's eight bands fed by `pll_bias`, ring deck at tt (`benches/plots.py ring`).
`docs/swaps.md`: the lock re-run as each block was swapped from behavioural to transistors.
Loop cost (review finding R8): `make loop-cost` measured 1054.5 seconds of one ngspice thread per
simulated µs of the whole loop at tt (with eight other runs sharing the machine); a whole loop bench takes 33 to 39 minutes a corner (ring deck,
settling model, pre-run, loop), over the 30 minutes at which the specification allows its two-run form;
the loop bench still runs the whole loop at every corner, and the five start together in CI.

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
`make ring`, `pump`, `pfd`, `div`, `gate`, `bias`, `model` (one bench at `CORNER`), `make logic` (the
controller's bench, at tt), `make signoff` (the whole sign-off, as CI runs it). CI is `.ci/run`.

## Layout of the tree

`circuits/` blocks and the core; `benches/` ngspice decks, `pll.py` (loop and model benches, divider range,
cost, swaps), `measure.py` (edges, phase error, residual, power, spur, step error), `pfd_post.py` and
`pump_post.py` (the detector's and the pump's figures from their decks' data), `ringstart.sp` (the ring's
start-up from bias_en), `logic.py` (the controller's bench), `plots.py` (the PNGs of `docs/plots`),
`behavioural/blocks.spice` (bench models with the blocks' ports); `rtl/` the controller (`jampll_ctrl`,
its blocks, and `jampll_pkg.sv`, the constants that the RTL and the model both read); `tb/` its cocotb
cases around the model; `model/` the sampled model (`loop.py`), its fit from the block decks (`fit.py`),
its bench (`bench.py`) and the filter's sizing (`filter.py`); `signoff/` configuration, locked limits,
pending list; `docs/` review table, design-failure notes, plots; `tests/` pytest of the measurement code
and the model, with its cases, and the planted faults (`tests/faults/`).
