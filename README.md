# jampll

jampll is the clock IP for the forwarded clock of a die-to-die link: an integer-N charge-pump PLL on
SKY130 at 1.8 V that turns a 50 MHz reference into 0.8, 1.0 or 1.2 GHz (N = 16, 20, 24) for the
transmit clock lane (100 fF). It is delivered as a hard macro: eight analog blocks as hand-written
ngspice subcircuits on the kit's devices (`circuits/`), a SystemVerilog controller (`rtl/`, not yet
written), and a sampled model (`model/`, not yet written).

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
             ┌──────┴──────────── jampll_ctrl (SystemVerilog, not yet written) ◄────────────┘
 APB3 ◄────► │ regs (pclk) · seq, lockdet (ref) · refloss (div) · synchronisers            │──► lock, ref_lost
             └──────────────────────────────────────────────────────────────────────────────┘
```

Blocks (one a file in `circuits/`, wired by `circuits/jampll_core.spice`):

| block | ports | what it is |
|---|---|---|
| `pll_bias` | vdda vss en ib_cp ib_ring ib_div ib_pfd | β-multiplier (res_high_po) with start-up; ib_cp and ib_ring add a V_GS/R branch for a flat current |
| `pll_pfd` | vddd vss ref div rst up upb dn dnb | tri-state detector with a missed-edge memory and a transistor reset delay |
| `pll_cp` | vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi | current-steering pump, (4 + p0 + 2·p1) × 40 µA, unity-gain dummy buffer, hold (tristate), preset (vdd/2), window comparators |
| `pll_lf` | cp vco vss | C1 ∥ (R2 + C2), R3–C3; cap_mim_m3_1 and res_high_po |
| `pll_ring` | vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp | three current-starved lvt stages, V-to-I of vctrl plus 3-bit steered band current (filtered mirror, bypassed by `byp`), keep-alive; stops with ck low |
| `pll_div` | vddd vss ck p0 p1 rstn div | TSPC ÷2 → two 2/3 cells (Vaucher) → toggle flip-flop ÷2 |
| `pll_gate` | vddd vss ck en gck rstn | two-flop synchroniser on ck's falling edge, then a latch clock gate; `rstn` (the ring's enable) clears them |
| `pll_buf` | vddd vss in out | tapered inverter chain into the 100 fF lane |

Two ports go beyond the plan's table, both from the second review of the plan (`docs/review.md`, S1 and
S3): the ring's `byp` and the gate's `rstn`, each added last so that the plan's port order is kept.

## Results

RESULTS_TABLE

## Tools the project needs

- **signoff**, the project's sign-off command (installed on the machine; `signoff help`). It runs every
  bench at the five corners of the locked limits and judges each figure. Only a run whose last line is
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which CI prints.
- ngspice (45) with the SKY130 kit under `$PDK_ROOT`; Python 3 with numpy, scipy, matplotlib and pytest
  (installed into `.venv` by `make venv`).

## Two commands on a fresh machine

    make loop     # sets up .venv, then the whole transistor loop at typical: residual_pct, power_mw, run length, wall time
    make test     # sets up .venv, then the tests of the measurement code

`make loop CORNER=ss_hot` runs another corner. Other targets: `make loop-cost` (seconds per simulated µs of
the whole loop), `make swaps` (the lock re-run as each block is swapped from behavioural to transistors),
`make ring`, `pump`, `pfd`, `div`, `gate`, `bias` (one bench at `CORNER`), `make signoff` (the whole
sign-off, as CI runs it). CI is `.ci/run`.

## Layout of the tree

`circuits/` blocks and the core; `benches/` ngspice decks, `pll.py` (loop, settling model, divider range,
cost, swaps), `measure.py` (edges, phase error, residual, power), `behavioural/blocks.spice` (bench models
with the blocks' ports); `model/` loop-filter gain; `signoff/` configuration, locked limits, pending list;
`docs/` review table, design-failure notes, plots; `tests/` pytest of the measurement code, with its cases.
