# jampll datasheet

jampll is an integer-N charge-pump PLL on SKY130 at 1.8 V (±5 %, −40 to 125 °C). It turns a 50 MHz
reference into 0.8, 1.0 or 1.2 GHz (N = 16, 20, 24) and drives the forwarded clock lane of a die-to-die
link, a 100 fF load. You receive it as two parts. The analog macro `jampll_core` wires eight blocks,
each a hand-written SPICE subcircuit on the kit's devices, and its ring oscillator is drawn in Magic.
The controller `jampll_ctrl` is synthesisable SystemVerilog with an APB3 register block. It starts the
macro, searches the ring's band, closes the loop, and watches the lock and the reference.

The detector keeps a missed edge in memory, so it has no gain inversion. Beyond ±2π it holds UP or DN
fully on with the right sign. The pump's current follows the divider's ratio bits (Icp = 10 µA × N), so
the loop gain Icp·Kvco/N does not move with the ratio.

Every figure below names the run that made it and says whether it comes from the model, from
schematics or from the extracted ring. Only the ring is drawn. Every other block is simulated from its
schematic.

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

## Macro pins

`circuits/jampll_core.spice`. Both supplies are 1.8 V, and every logic pin is a full-rail level or clock.
The controller drives each macro input with a full-rail level. The reset column gives the
level that the controller drives while presetn is low.

| pin | direction | supply | connects to | at reset |
|---|---|---|---|---|
| vdda | supply | | bias, pump and ring | |
| vddd | supply | | detector, divider, gate and buffer | |
| vss | ground | | every block | |
| ref_clk | in | vddd | detector (50 MHz reference) | |
| clk_out | out | vddd | lane (100 fF, outside the macro) | stopped (gate closed) |
| div | out | vddd | divider output, to the detector and to the controller's div domain | stopped (divider held) |
| vlo, vhi | out | vdda | pump's window comparators on vctrl (vlo below 0.306 vdd, vhi above 0.722 vdd) | |
| bias_en | in | vdda | bias enable | 0 |
| ring_en | in | vdda, vddd | ring enable, and the clock gate's clear | 0 |
| byp | in | vdda | bypass of the ring's band filter during start | 0 |
| b0, b1, b2 | in | vdda | ring band (b2 the MSB) | 100 (band 4) |
| p0, p1 | in | vdda, vddd | ratio: pump units (4 + p0 + 2·p1) × 40 µA and divider ratio | p1p0 = 10 (N = 24) |
| hold | in | vdda | pump tristate | 1 |
| preset | in | vdda | pump node driven to vdd/2 | 0 |
| pfd_rst | in | vddd | detector held in reset | 1 |
| div_rstn | in | vddd | divider reset, active low | 0 |
| gate_en | in | vddd | clock gate enable (synchronised on ck inside the gate) | 0 |

ib_div and ib_pfd of `pll_bias` are reserved and not brought out. Each sinks its 10 µA from vddd.

## Controller pins

`rtl/jampll_ctrl.sv`. The controller runs on three clocks that are asynchronous to each other: ref_clk,
div from the macro, and the bus clock pclk, which may run at any frequency. presetn resets all three
domains at once. The ref_clk and div domains leave reset on their own clock's second edge after presetn
rises, and the register block's flops take presetn directly.

| pin | direction | clock domain | at reset | meaning |
|---|---|---|---|---|
| ref_clk | in | ref_clk | | 50 MHz reference |
| div | in | div | | divided clock from the macro |
| vlo, vhi | in | asynchronous (two flops on ref_clk) | | window comparators |
| bias_en | out | ref_clk | 0 | |
| ring_en | out | ref_clk | 0 | |
| byp | out | ref_clk | 0 | |
| b0, b1, b2 | out | ref_clk | 100 | band in use |
| p0, p1 | out | ref_clk | 10 | ratio in use |
| hold | out | ref_clk or div (falling) | 1 | the sequencer's hold OR refloss's override, two flops and an OR gate |
| preset | out | ref_clk | 0 | |
| pfd_rst | out | ref_clk | 1 | |
| div_rstn | out | ref_clk | 0 | |
| gate_en | out | div (falling) | 0 | output open |
| lock | out | div (falling) | 0 | lock declared |
| ref_lost | out | div (falling) | 0 | reference lost (latched) |
| pclk | in | pclk | | APB3 clock |
| presetn | in | asynchronous assertion | | reset of the whole controller, active low |
| psel, penable, pwrite | in | pclk | | APB3 |
| paddr[3:0] | in | pclk | | byte address |
| pwdata[7:0] | in | pclk | | |
| prdata[7:0] | out | pclk (combinational) | 0 | read data, 0 outside a read access |
| pready | out | | 1 | always 1, no wait states |
| pslverr | out | pclk (combinational) | 0 | a refused access |

## Registers

APB3, 8-bit registers at byte addresses, no wait states. Bits not listed read 0 and ignore writes. The
addresses and reset values are constants of `rtl/jampll_pkg.sv`.

| address | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | enable | 0 | read/write | 0 | starts the macro |
| 0 | CTRL | power-down | 1 | read/write | 0 | stops the macro, also with enable set |
| 0 | CTRL | override | 2 | read/write | 0 | skip the search and lock on BAND's band |
| 0 | CTRL | relock | 3 | write 1, reads 0 | 0 | a new search while running |
| 1 | RATIO | p1p0 | 1:0 | read/write | 10 | 00, 01, 10 for N = 16, 20, 24 (11 is refused with pslverr, and the old ratio kept) |
| 2 | BAND | band | 2:0 | read/write | 000 | the override band |
| 3 | STATUS | lock | 0 | read only | 0 | lock declared |
| 3 | STATUS | ref_lost | 1 | read only | 0 | reference lost |
| 3 | STATUS | cal_fail | 2 | read only | 0 | the search cannot succeed (CAL_FAIL) |
| 3 | STATUS | loss of lock | 3 | sticky, write 1 to clear | 0 | lock was lost since the last clear (a loss in the same cycle as the clear wins) |
| 3 | STATUS | band | 6:4 | read only | 100 | band in use |
| 4 | STATE | state | 3:0 | read only (a write is refused) | 0 | the sequencer's state, as in the table under Start-up |

A read of any other address returns 0 with pslverr, and a write there is refused. A write reaches the
sequencer one pclk cycle and 3 to 4 reference cycles after its access phase, and up to one round trip
later (about 3 reference and 3 pclk cycles) when it closely follows another write. STATUS follows the
sequencer within one reference cycle and 3 to 4 pclk cycles. A new ratio, a change of the override, a
new BAND while the override is set, or the relock bit starts a relock while the macro runs.

## Start-up

You start the macro by writing RATIO and then CTRL with enable set. The sequencer (`rtl/jampll_seq.sv`)
runs on ref_clk, and its waits and counts are the constants of `rtl/jampll_pkg.sv`, given here in
reference cycles of 20 ns.

| STATE | state | what it drives | length |
|---|---|---|---|
| 0 | OFF | bias_en, ring_en, byp, preset and div_rstn low, hold and pfd_rst high | until enable |
| 1 | BIAS | bias_en, ring_en, byp, hold, preset and pfd_rst high, divider held, band 4, and byp low again after BYP_RELEASE_CYCLES = 200 (4.0 µs) | BIAS_WAIT_CYCLES = 250 (5.0 µs) |
| 2 | SEARCH | divider released with the pump still held at vdd/2, and a successive approximation over the three band bits, in which a band whose count is short keeps its bit | 3 × (SEARCH_SETTLE_CYCLES 5 + SEARCH_COUNT_CYCLES 32) = 111 |
| 3 | PICK | bands c and c+1 counted and the count nearer 64 kept, then CHECK, which ends in CAL_FAIL for a count more than CHECK_TOL_COUNTS = 21 × 16/N from 64 (21, 16 and 14 at N = 16, 20, 24) | 2 × (5 + PICK_COUNT_CYCLES 64) = 138, or 69 when c is band 7 |
| 4 | CLOSE | preset low, then the divider held for CLOSE_RESTART_CYCLES = 2 and released on a reference edge together with hold and pfd_rst | 4 |
| 5 | ACQUIRE | loop closed, with lock declared after LOCK_WINDOWS = 2 windows of LOCK_WINDOW_CYCLES = 32 in a row, each within LOCK_TOL_COUNTS = 1 of 32 | up to ACQUIRE_TIMEOUT_CYCLES = 256 |
| 6 | LOCKED | gate_en and lock high, each 3 falling div edges after the request | |
| 7 | CAL_FAIL | output closed, pump held and preset, divider held (from ACQUIRE, after STOP_TIMEOUT_CYCLES = 32 and once no loss is latched) | until a write of CTRL, RATIO or BAND |
| 8 | STOP | gate_en low | at least STOP_WAIT_CYCLES = 8, then SHUTDOWN_GATE_DIV = 4 div cycles of closed gate, or STOP_TIMEOUT_CYCLES = 32 |
| 9 | PRESET | hold, preset and pfd_rst high, divider held (the new ratio applied) | PRESET_WAIT_CYCLES = 90 (1.8 µs) |
| 10 | SHUT | hold high, then ring_en, div_rstn, byp and preset low, then bias_en low | 2 |

With the override set, BIAS goes straight to CLOSE on BAND's band. In ACQUIRE or LOCKED, vlo or vhi for
RAIL_CYCLES = 32 asks for a new search. A time-out or a rail goes through STOP and PRESET to SEARCH, and
the third failed acquisition (ACQUIRE_TRIES = 3) ends in CAL_FAIL. A window off by 2 or more in LOCKED
closes the output, toggles STATUS's loss of lock and returns to ACQUIRE. Disable and power-down close the
output first and then pass through STOP and SHUT. A reset by presetn drops every output at once, with no
ordered stop.

On a lost reference the controller's div domain holds the pump, closes the output and raises ref_lost
after 8 equal samples in a row of the reference's Gray count, taken on both edges of div
(REFLOSS_MISSES). While lock is declared, 4 samples (REFLOSS_LOCKED_MISSES) suffice for the hold.
ref_lost comes 6 to 7 div cycles after the last reference edge. When the reference returns in
ACQUIRE or LOCKED, the sequencer goes to CLOSE with the band and vctrl kept and acquires again. In SEARCH
or PICK it searches again from PRESET.

The cold start below is the model's, from the CTRL write to the lock pin at the worst of the three ratios,
with the controller's own constants and flop latencies (`model/loop.py`). The model bench fits the model at
each corner to the block decks, which simulate the extracted ring and the other blocks' schematics. It reads 605.5 reference cycles
at every corner: 4 for the write to reach BIAS, 250 BIAS, 111 SEARCH, 138 PICK, 4 CLOSE, 32 of ACQUIRE, 64 for the two lock windows and 2.5 for lock to reach its pin. The 32 cycles of ACQUIRE are
one window that misses: lockdet's count lags the divider by 2.5 cycles (sampled on ref's falling edge
through two flops, then registered on its rising edge), so the first window after the divider's restart
holds fewer than its 32 edges.

<!-- datasheet_tables cold-start begin -->
Generated by `doc/datasheet_tables.py` from the fresh-clone CI run of 37b9754 (2026-12-22) and the limits. Rerun the generator rather than edit this table.

| corner | cold start | run |
|---|---|---|
| tt | 12.11 us | fresh-clone CI run of 37b9754 (2026-12-22) |
| ss_hot | 12.11 us | fresh-clone CI run of 37b9754 (2026-12-22) |
| ss_cold | 12.11 us | fresh-clone CI run of 37b9754 (2026-12-22) |
| ff_cold | 12.11 us | fresh-clone CI run of 37b9754 (2026-12-22) |
| ff_hot | 12.11 us | fresh-clone CI run of 37b9754 (2026-12-22) |
<!-- datasheet_tables cold-start end -->

## Results

The table holds every row of the specification's locked limits (`signoff/jampll.limits.toml`, and the
drawn ring's own row from `signoff/ring.limits.toml`). "Worst" is the corner nearest the limit, and the
margin is its distance to that limit (negative when missed). The netlist column is signoff's: it reads
"schematic" when any block of the bench was simulated from its schematic, and "layout" when the bench
ran on the drawn cell alone. The "from" column says what was simulated: the model fitted at the corner
to the block decks, schematics, or the ring's extracted layout. The five corners are tt, ss at 1.71 V and
ff at 1.89 V, each of the last two at −40 and 125 °C, with resistors and capacitors at their matching
corner.

The run: the fresh-clone `.ci/run` of commit 37b9754 with an empty HOME (2026-12-22, 8 cores). Both of
its configurations ended in SIGNOFF PASS, with the three faults of `signoff/jampll.toml` and the layout
fault of `signoff/ring.toml` caught. Its two values.csv files are kept together in
`doc/runs/ci_37b9754_values.csv`, from which the tables below are generated:

    .venv/bin/python doc/datasheet_tables.py --values doc/runs/ci_37b9754_values.csv "fresh-clone CI run of 37b9754 (2026-12-22)" --limits signoff/jampll.limits.toml --limits signoff/ring.limits.toml

<!-- datasheet_tables results begin -->
Generated by `doc/datasheet_tables.py` from the fresh-clone CI run of 37b9754 (2026-12-22) and the limits. Rerun the generator rather than edit this table.

| row | limit | worst | corner | margin | netlist | bench | from | run |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 0.8 GHz | 0.475 GHz | ff_hot | 0.325 GHz | schematic | `ring` deck | extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| range_high | ≥ 1.2 GHz | 1.319 GHz | ss_hot | 0.1189 GHz | schematic | `ring` deck | extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| band_overlap | ≥ 10 % | 34.72 % | ss_hot | 24.72 % | schematic | `ring` deck | extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| no_runt | ≥ 40 % | 44.37 % | ss_hot | 4.37 % | schematic | `gate` command | extracted ring, schematic gate and buffer | fresh-clone CI run of 37b9754 (2026-12-22) |
| ref_loss_flag | ≤ 8 cycles | 7 cycles | tt | 1 cycle | schematic | `logic` command | RTL in Icarus against the model | fresh-clone CI run of 37b9754 (2026-12-22) |
| hold_tristate | ≤ 20 ns | 0.5271 ns | ss_hot | 19.47 ns | schematic | `pump` deck | schematic | fresh-clone CI run of 37b9754 (2026-12-22) |
| cold_start | ≤ 15 us | 12.11 us | tt | 2.89 us | schematic | `model` command | model fitted to the block decks | fresh-clone CI run of 37b9754 (2026-12-22) |
| bandwidth_low | ≥ 1 MHz | 1.549 MHz | ff_cold | 0.5488 MHz | schematic | `model` command | model fitted to the block decks | fresh-clone CI run of 37b9754 (2026-12-22) |
| bandwidth_high | ≤ 3.5 MHz | 2.38 MHz | ss_cold | 1.12 MHz | schematic | `model` command | model fitted to the block decks | fresh-clone CI run of 37b9754 (2026-12-22) |
| phase_margin | ≥ 45 deg | 46.25 deg | ff_cold | 1.254 deg | schematic | `model` command | model fitted to the block decks | fresh-clone CI run of 37b9754 (2026-12-22) |
| jitter | ≤ 12 ps | 3.59 ps | ff_hot | 8.41 ps | schematic | `jitter` command | estimate from the extracted ring's sensitivities and device noise | fresh-clone CI run of 37b9754 (2026-12-22) |
| lock_typical | ≤ 1 % | 0.1146 % | tt | 0.8854 % | schematic | `loop` command | transistors, extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| lock | ≤ 1 % | 0.1146 % | tt | 0.8854 % | schematic | `loop` command | transistors, extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| model_agreement | ≤ 20 % | 5.645 % | ss_cold | 14.36 % | schematic | `loop` command | model against transistors | fresh-clone CI run of 37b9754 (2026-12-22) |
| ref_spur | ≤ -35 dBc | -66.68 dBc | ff_cold | 31.68 dB | schematic | `loop` command | transistors, extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| power | ≤ 16 mW | 3.824 mW | tt | 12.18 mW | schematic | `loop` command | transistors, extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
| no_gain_inversion | ≤ 0 cycles | 0 cycles | tt | 0 cycles | schematic | `pfd` deck | schematic | fresh-clone CI run of 37b9754 (2026-12-22) |
| divider_count | ≤ 0 cycles | 0 cycles | tt | 0 cycles | schematic | `div` command | extracted ring, schematic divider | fresh-clone CI run of 37b9754 (2026-12-22) |
| pump_window | ≤ 10 % | 6.039 % | tt | 3.961 % | schematic | `pump` deck | schematic | fresh-clone CI run of 37b9754 (2026-12-22) |
| logic_failures | ≤ 0 cases | 0 cases | tt | 0 cases | schematic | `logic` command | RTL in Icarus against the model | fresh-clone CI run of 37b9754 (2026-12-22) |
| logic_cases | ≥ 8 cases | 38 cases | tt | 30 cases | schematic | `logic` command | RTL in Icarus against the model | fresh-clone CI run of 37b9754 (2026-12-22) |
| reset_unknowns | ≤ 0 outputs | 0 outputs | tt | 0 outputs | schematic | `logic` command | RTL in Icarus | fresh-clone CI run of 37b9754 (2026-12-22) |
| setup_slack | ≥ 0 ns | 0.1571 ns | tt | 0.1571 ns | configured | `flow` command | routed controller | fresh-clone CI run of 37b9754 (2026-12-22) |
| hold_slack | ≥ 0 ns | 0.1019 ns | tt | 0.1019 ns | configured | `flow` command | routed controller | fresh-clone CI run of 37b9754 (2026-12-22) |
| routed_clean | ≤ 0 violations | 0 violations | tt | 0 violations | configured | `flow` command | routed controller | fresh-clone CI run of 37b9754 (2026-12-22) |
| static_phase_error (stretch) | ≤ 150 ps | 41.98 ps | tt sample 15 | 108 ps | schematic | `offset` deck | schematic, mismatch | fresh-clone CI run of 37b9754 (2026-12-22) |
| duty_cycle (stretch) | 48 … 52 % | 45.93 % (missed) | tt sample 4 | -2.074 % | schematic | `duty` command | extracted ring, schematic gate and buffer, mismatch | fresh-clone CI run of 37b9754 (2026-12-22) |
| extracted_range_high | ≥ 1.2 GHz | 1.319 GHz | ss_hot | 0.1193 GHz | layout | `ring` deck of `signoff/ring.toml` | extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
<!-- datasheet_tables results end -->

The static_phase_error row holds for the `offset` deck's drive only: div comes from a 100 Ω source with
80 ps edges, faster than the divider's own output. The divider's slower edge moves the zero-charge phase
further from zero (the design review, "Review of the loop at lock", Y2), so the macro's static phase
error is larger than this figure.

To regenerate these tables from a newer CI run, give the generator that run's two values.csv files:

    .venv/bin/python doc/datasheet_tables.py \
        --limits signoff/jampll.limits.toml --limits signoff/ring.limits.toml \
        --values build/signoff/jampll/spec/values.csv "CI run of COMMIT" \
        --values build/signoff/ring/spec/values.csv "CI run of COMMIT"

A later file replaces every point of the rows that it holds, so each row comes from one run. The tables
of this page were made from `doc/runs/ci_37b9754_values.csv`, which holds both files of that run.

## Open items

Every item below stands in `signoff/pending`, which CI prints after each run. Every row of the locked
limits is met, so the items are parts not yet built, failures that no row of the locked limits
judges, and CI's cost. The crossing items are failures at corners between the locked ones, from `make
crossings`, which CI does not run. Findings of the benches on which nothing fails are in the README,
section Results, not here. The stretch row duty_cycle is missed under mismatch (see the results above). It gates nothing,
so it stands in no list.

<!-- datasheet_tables pending begin -->
Generated by `doc/datasheet_tables.py` from `signoff/pending`. Edit that list and rerun the generator.

Parts of the specification not built yet, or not in this tree (project keys):

| item | reason |
|---|---|
| `controller-presetn-order` | presetn drops every controller output at once; the ordered stop (gate_en low, div cycles, hold, ring_en low, bias_en low) runs only for CTRL disable and power-down (a stop in any order no longer cuts a lane pulse: the ring ends ck's last pulse whole and the gate latch clears in ck's low phase, gate bench case c) |
| `quadrature` | later work: the second, quadrature output phase for a strobe (ph1/ph2 taps exist on the ring) |
| `crossing-pump-bias` | ib_cp = (Vsg of an lvt PFET - Vgs of an NFET)/R cancels the resistor's corner only where P, N and R move together: at the crossings the pump's current runs 0.19 to 1.58 times its setting (fs_hot_low_vdd 1.95 uA, sf_cold_high_vdd 15.44 uA), so pump_window and the bandwidth rows miss there (make crossings, doc/crossings.md); the cell is not yet mended |
| `crossing-bias-startup` | pll_bias's ib_cp settles 5.21 us (ff_hot_low_vdd_rc_high) and 11.97 us (fs_hot_low_vdd) after en, past the controller's 5.0 us BIAS wait (make crossings, doc/crossings.md) |
| `crossing-pfd-sf` | pll_pfd at sf_hot_low_vdd: 42 wrong-sign cycles (no_gain_inversion), the pending edge lost where ref and div pass within about 0.4 ns of 2 pi; cause not yet traced (make crossings, doc/crossings.md) |
| `crossing-gate-fs` | pll_ring's stop under an open gate at fs_cold_high_vdd: no_runt 28.77 %, one ck pulse cut and passed to the lane (gate bench case c); not yet traced (make crossings, doc/crossings.md) |
| `crossing-model-fit` | model/fit.py at ss_cold_rc_low: the start-up fit stops on the ring's bias-current ripple (2.5 % in the record's last tenth) against its 2 % settling band, so cold_start has no figure there (make crossings, doc/crossings.md) |
| `crossings-lag` | make crossings was not rerun since the model bench's fit gained its lag deck: the model at the crossings now carries the ring's lag (which rises steeply below about 0.6 V), and crossings/model_from_decks.py's refit of a model run that stops after its decks calls the fit without $SIGNOFF_NETLIST, which the lag deck and the lock gain deck read |
| `offset-extrapolation` | benches/offset_post.py extrapolates an unbracketed crossing from the two phases nearest it; where the deck's third phase lands within a fraction of a ps of the second, simulator noise can make their charges fall with phase and the sample gives no figure (ff_cold sample 11, crossing at about +20.2 ps, signoff sim signoff/jampll.toml offset --corner ff_cold, 2026-12-23); CI draws its samples at tt, where all 20 gave figures |

CI's own cost:

| item | reason |
|---|---|
| `ci-cpu` | the fresh-clone .ci/run of 74463bf (2026-12-24) used 44,407 CPU-s against the 8,000 that the whole run may use (46,231 at fa3bca7, 18,716 at 37b9754, 17,978 at 29df6a5, 33,241 at 208ae54); from 2026-12-24 every bench's own cpu_s on this machine was 1.9 to 3.3 times its figure at 37b9754, the div bench's too, whose script and cells did not change, so the rise is the machine's (doc/failures/ci-run-past-two-hours.md); the loop bench's transistor loop is its largest share even in the two-run form that it now takes at every corner; four rounds of cuts, the figures and the analysis are in doc/failures/ci-cpu-budget.md |
<!-- datasheet_tables pending end -->

## Power and area

<!-- datasheet_tables power begin -->
Generated by `doc/datasheet_tables.py` from the fresh-clone CI run of 37b9754 (2026-12-22) and the limits. Rerun the generator rather than edit this table.

| part | corner | power | limit | bench | from | run |
|---|---|---|---|---|---|---|
| whole macro at 1.2 GHz into 100 fF | tt | 3.824 mW | ≤ 16 mW | `loop` command | transistors, extracted ring | fresh-clone CI run of 37b9754 (2026-12-22) |
<!-- datasheet_tables power end -->

The power is that of both supplies (vdda and vddd) over 20 reference cycles in lock of the loop bench's
whole transistor run, with the gate open into the lane. The level cells that stand for the controller's
outputs are not in it. CI's loop bench now takes the two-run form, and reads the power over the 20 cycles
in lock of its transistor loop started in lock: 3.826 mW at tt (fresh-clone CI run of 74463bf,
2026-12-24, extracted ring). The table below gives what is measured of the parts.

| part | area | power | source |
|---|---|---|---|
| `pll_ring` (drawn) | 348.4 × 92.2 µm, 32,122 µm² (`pll_ring.area_um2`) | 1.26 mW at tt, vdda, at the window point nearest 1.2 GHz | Area from the Magic layout of `layout/ring.tcl` in the CI run of 37b9754 (`signoff/ring.toml`). Power from the ring deck on the extracted ring in the CI pre-run of ed16fc5, before the clamp repair. |
| the other analog blocks | not drawn | not measured alone | |
| `jampll_ctrl` | 34,408 µm² die at 40 % utilisation, 15,525 µm² of cells | 1.52 mW at tt, in lock at N = 24 | The `flow` bench in the CI run of 37b9754: the routed controller (sky130hd), its power at the typical library with div and ref at 50 MHz, pclk at 100 MHz with the bus idle, and data nets toggling at 0.1 of ref's cycles |

The ring is drawn as a band bank (251.8 × 89.1 µm) and a ring core (89.6 × 35.0 µm) side by side. The
rest of the macro is not drawn yet, so the macro has no area of its own.

## The model in Python

The sampled model (`model/`) advances the macro one reference cycle at a time under the controller's
levels, on parameters measured at one corner. A system team can use it to time a start or a relock
without a simulator.
- `model/params.py`: `Params`, the parameters of one corner (the ring's measured tuning curves, the pump's
  currents over the window, the detector's transfer, the detector and pump's gain at lock, the filter,
  the start-up records).
  `Params.from_json` reads the `params.json` that the model bench writes into its run folder.
- `model/loop.py`: `Plant.cycle(ctrl)` advances one cycle under the controller's levels (bias_en,
  ring_en, byp, band, p, hold, preset, pfd_rst, div_rstn, gate_en, ref_ok) and returns the divider's
  edges, vlo, vhi and vctrl. `cold_start` runs the controller's whole start on it, `open_loop` gives the
  bandwidth and phase margin at a lock point with the gain at lock, and `phase_step` gives the closed loop's phase error from a
  phase step.
- `model/bench.py`: the model bench's figures. `python -m model.bench PARAMS.json` prints them again
  from a run's record.

To get the fitted parameters of a corner, run the model bench there (about 260 to 450 CPU-s a corner
before its lock gain deck was added, which takes 120 to 190 more).
Its record is then `build/signoff/model_tt/spec/model/tt/params.json`:

    signoff sim signoff/jampll.toml model --corner tt --out build/signoff/model_tt

The example below runs a cold start at each ratio, then holds a locked loop through a 2 µs loss of the
reference and closes it again as the controller does in CLOSE. It was run from the tree's root on the
synthetic parameters of the model's tests (`tests/model_cases.py`: every band 400 MHz/V, bands 1.12 apart,
160 to 240 µA of pump current), not on parameters fitted at a corner. For a corner's figures, replace
`model_cases.params()` with `Params.from_json(open(PATH).read())` (`Params` from `model.params`).

```
.venv/bin/python - <<'EOF'
import sys
sys.path.insert(0, "tests")

import model_cases
from model import loop
from model.params import RATIOS, T_REF
from model.pkg import read_pkg

params = model_cases.params()
pkg = read_pkg()

# cold start at each ratio
for n in (16, 20, 24):
    result = loop.cold_start(params, pkg, n)
    print(f"N = {n}: band {result['band']}, {loop.breakdown(result)}")

# locked at N = 24, then the reference stops for 2 us and comes back
n, band = 24, result["band"]
p_code = {v: k for k, v in RATIOS.items()}[n]
plant = loop.Plant(params, n)
plant.t_bias = -1.0
plant.set_state(params.vctrl_for(band, n / T_REF))
trace = loop.Trace(plant)
closed = loop.idle(p_code, band)
trace.run(closed, 100)
trace.run(dict(closed, hold=1, ref_ok=False), 100)

# CLOSE with band and vctrl kept, then ACQUIRE
trace.run(dict(closed, hold=1, pfd_rst=1), loop.CLOSE_WAIT_CYCLES)
trace.run(dict(closed, hold=1, pfd_rst=1, div_rstn=0), pkg["CLOSE_RESTART_CYCLES"])
outcome, cycles = loop.acquire(trace, closed, pkg)
print(f"relock after the reference's return: {outcome} after {cycles} reference cycles "
      f"({(loop.CLOSE_WAIT_CYCLES + pkg['CLOSE_RESTART_CYCLES'] + cycles) * T_REF * 1e6:.2f} us with CLOSE), "
      f"vctrl {plant.x[0]:.4f} V")
EOF
```

It printed (1.5 s):

```
N = 16: band 2, 605.50 reference cycles (12.11 us) = 4 CTRL write to BIAS + 250 BIAS + 111 SEARCH + 138 PICK and CHECK + 4 CLOSE + 32 ACQUIRE before the lock windows + 64 lock windows + 2.50 lock_req to the lock pin
N = 20: band 4, 605.50 reference cycles (12.11 us) = 4 CTRL write to BIAS + 250 BIAS + 111 SEARCH + 138 PICK and CHECK + 4 CLOSE + 32 ACQUIRE before the lock windows + 64 lock windows + 2.50 lock_req to the lock pin
N = 24: band 6, 605.50 reference cycles (12.11 us) = 4 CTRL write to BIAS + 250 BIAS + 111 SEARCH + 138 PICK and CHECK + 4 CLOSE + 32 ACQUIRE before the lock windows + 64 lock windows + 2.50 lock_req to the lock pin
relock after the reference's return: locked after 96 reference cycles (2.00 us with CLOSE), vctrl 0.8406 V
```

In the relock the pump is held from the reference's first missing edge, and CLOSE takes its shortest
wait. In the controller, refloss holds the pump 4 to 5 div cycles after the last reference edge while lock
is declared, and CLOSE waits for the loss to be acknowledged.

## Plots

![lock transient](plots/lock_transient_loop_ff_cold.png)

`plots/lock_transient_loop_ff_cold.png`: phase error per reference cycle of the whole transistor loop and
of the fitted model from the same preset start, and vctrl. It is the loop bench at ff_cold in the CI
pre-run of ed16fc5, on the extracted ring as it was before the clamp repair (`benches/plots.py lock`).

![ring tuning](plots/ring_tuning_tt.png)

`plots/ring_tuning_tt.png`: the ring's eight bands fed by `pll_bias`, ring deck at tt on the extracted
ring, CI pre-run of ed16fc5, before the clamp repair (`benches/plots.py ring`).

![phase noise by source](plots/phase_noise_by_source_tt.png)

`plots/phase_noise_by_source_CORNER.png`, one for each of the five corners: phase noise at 1.2 GHz by
source, an estimate from the extracted ring's simulated sensitivities and device noise, jitter bench of
the CI pre-run of ed16fc5 (`benches/jitter.py plot`).

![ring layout](plots/ring_layout.png)

`plots/ring_layout.png`: the drawn ring, the band bank on the left and the core on the right, drawn by
`make layout-png` (KLayout) from the layout of commit 3aecd20. That layout predates the clamp's lvt
switch (commit 5484fa3).
