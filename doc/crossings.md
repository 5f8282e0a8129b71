# Crossing runs

The locked limits judge jampll at five corners where the NFETs, the PFETs and the passives all move
the same way: tt, ss at 1.71 V with resistors and capacitors high, and ff at 1.89 V with them low, each
of ss and ff at -40 and 125 °C. The specification's ranges allow more than that (supply 1.71 to 1.89 V,
-40 to 125 °C, and any process and passive corner of the PDK). The crossing runs take each block's
shortest bench once to seven corners between the locked ones:

| corner | process section | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.71 V | -40 °C | low |
| ff_hot_low_vdd | ff | 1.71 V | 125 °C | low |
| ff_hot_low_vdd_rc_high | ff | 1.71 V | 125 °C | high |
| sf_hot_low_vdd | sf | 1.71 V | 125 °C | typical |
| sf_cold_high_vdd | sf | 1.89 V | -40 °C | typical |
| fs_hot_low_vdd | fs | 1.71 V | 125 °C | typical |
| fs_cold_high_vdd | fs | 1.89 V | -40 °C | typical |

The sf and fs sections are the PDK's own, with the typical passives that the PDK pairs with them. Note
that by their parameters (`continuous/parameters_fet_sf.spice`) the sf section lowers the NFETs'
threshold and raises the PFETs' (lvt PFET by 149 mV), so in this PDK sf has the faster NFET and the
slower PFET, and fs the reverse.

## Running them

    make crossings

runs every bench at every crossing, two runs at a time, and then prints signoff's verdict on each row
(`crossings/summary.py`). It fails when a row misses, when a row gets no figure, or when a run is
missing. It needs the extracted ring (`make extract`, a prerequisite). One bench at one crossing:

    crossings/run_one.sh pump:ss_cold_rc_low

which runs `signoff sim crossings/crossings.toml pump --corner ss_cold_rc_low -D corner=ss_cold_rc_low`
and keeps its log and signoff's table in `build/crossings/`. The `-D corner` gives each corner an output
folder of its own (`build/signoff/crossings-CORNER.sim.BENCH/`), so two corners of one bench can run at
once.

`crossings/crossings.toml` lies outside `signoff/`, so CI never runs it. It includes the locked limits
whole, so every row has exactly its locked bound. Its seven corners add to the locked five, so never
give it to `signoff run`, which would run all twelve. The cells and benches are those of
`signoff/jampll.toml`, with one difference: the model bench runs through `crossings/model_one_core.py`,
which runs the fit's six decks one after another instead of side by side, so that a run holds one
core. The decks and figures are the same.

signoff can express every crossing. A corner's `process` takes sf and fs, and signoff writes the chosen
passive corner into any process section of the PDK's library: the header of a run at ss_cold_rc_low
reads "run at ss, 1.71 V, -40 C, res low, cap low" and includes `parameters_fet_ss.spice`,
`parameters_res_low.spice` and `rescap/res_low__cap_low.spice`. On this PDK signoff takes res and cap
either both typical or both set (low or high), so a corner with typical resistors and corner capacitors
cannot be written. No crossing here needs one, and no stand-in deck was needed.

The ring is the extracted netlist in every run (`build/extracted/pll_ring.merged.spice`, the same file as
the run's `netlists/pll_ring.spice`). signoff's verdict lines say "on the schematic" all the same.

## Results

Every figure below comes from the tree at commit 2cac342 (blocks and benches as at 5484fa3),
2026-12-22, through `crossings/run_one.sh BENCH:CORNER`, with the extracted ring and every other block
as its schematic. "Met" and "missed" are signoff's verdicts against the locked rows.

The bias bench has no row. Its line gives the pump's reference (i_cp_ua) and the start-up from en
(startup_en_us). "No figure" is signoff's "not measured": the bench stopped before it printed the row's
figure, and the cause says why. A figure marked "from the decks" comes from
`crossings/model_from_decks.py` (as at commit a7e8288) on the same model run's finished decks, and its verdict is read against
the locked bound. The wall times are those of a machine shared with other work, two runs at a time.

### ss_cold_rc_low

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 15.12, startup_en_us 0.18 | | 14 s |
| pump | hold_tristate | ≤ 20 ns | 0.5715 ns | met | 239 s |
| pump | pump_window | ≤ 10 % | 49.16 % | **missed** | 239 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 521 s |
| ring | range_low | ≤ 0.8 GHz | 0.3683 GHz | met | 219 s |
| ring | range_high | ≥ 1.2 GHz | 1.807 GHz | met | 219 s |
| ring | band_overlap | ≥ 10 % | 41.38 % | met | 219 s |
| div | divider_count | 0 cycles | 0 | met | 525 s |
| gate | no_runt | ≥ 40 % | 45.19 % | met | 825 s |
| model | cold_start | ≤ 15 µs | no figure | **no figure** | 804 s |
| model | bandwidth_low | ≥ 1 MHz | 2.608 MHz (from the decks) | met | 804 s |
| model | bandwidth_high | ≤ 3.5 MHz | 3.145 MHz (from the decks) | met | 804 s |
| model | phase_margin | ≥ 45° | 53.43° (from the decks) | met | 804 s |

### ff_hot_low_vdd

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 9.98, startup_en_us 0.42 | | 21 s |
| pump | hold_tristate | ≤ 20 ns | 0.4033 ns | met | 127 s |
| pump | pump_window | ≤ 10 % | 2.84 % | met | 127 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 479 s |
| ring | range_low | ≤ 0.8 GHz | 0.4541 GHz | met | 218 s |
| ring | range_high | ≥ 1.2 GHz | 1.679 GHz | met | 218 s |
| ring | band_overlap | ≥ 10 % | 32.66 % | met | 218 s |
| div | divider_count | 0 cycles | 0 | met | 511 s |
| gate | no_runt | ≥ 40 % | 42.9 % | met | 608 s |
| model | cold_start | ≤ 15 µs | 11.3 µs | met | 941 s |
| model | bandwidth_low | ≥ 1 MHz | 1.507 MHz | met | 941 s |
| model | bandwidth_high | ≤ 3.5 MHz | 1.623 MHz | met | 941 s |
| model | phase_margin | ≥ 45° | 53.05° | met | 941 s |

### ff_hot_low_vdd_rc_high

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 3.23, startup_en_us 5.21 | | 22 s |
| pump | hold_tristate | ≤ 20 ns | no figure | **no figure** | 178 s |
| pump | pump_window | ≤ 10 % | no figure | **no figure** | 178 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 538 s |
| ring | range_low | ≤ 0.8 GHz | 0.3498 GHz | met | 240 s |
| ring | range_high | ≥ 1.2 GHz | 1.342 GHz | met | 240 s |
| ring | band_overlap | ≥ 10 % | 41.98 % | met | 240 s |
| div | divider_count | 0 cycles | 0 | met | 661 s |
| gate | no_runt | ≥ 40 % | 45.07 % | met | 776 s |
| model | cold_start | ≤ 15 µs | 11.3 µs (from the decks) | met | 675 s |
| model | bandwidth_low | ≥ 1 MHz | 0.6589 MHz (from the decks) | **missed** | 675 s |
| model | bandwidth_high | ≤ 3.5 MHz | 0.713 MHz (from the decks) | met | 675 s |
| model | phase_margin | ≥ 45° | 49.08° (from the decks) | met | 675 s |

### sf_hot_low_vdd

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 12.87, startup_en_us 0.23 | | 21 s |
| pump | hold_tristate | ≤ 20 ns | 0.441 ns | met | 189 s |
| pump | pump_window | ≤ 10 % | 29.26 % | **missed** | 189 s |
| pfd | no_gain_inversion | 0 cycles | 42 | **missed** | 462 s |
| ring | range_low | ≤ 0.8 GHz | 0.4006 GHz | met | 170 s |
| ring | range_high | ≥ 1.2 GHz | 1.521 GHz | met | 170 s |
| ring | band_overlap | ≥ 10 % | 38.59 % | met | 170 s |
| div | divider_count | 0 cycles | 0 | met | 485 s |
| gate | no_runt | ≥ 40 % | 48 % | met | 681 s |
| model | cold_start | ≤ 15 µs | no figure | **no figure** | 709 s |
| model | bandwidth_low | ≥ 1 MHz | no figure | **no figure** | 709 s |
| model | bandwidth_high | ≤ 3.5 MHz | no figure | **no figure** | 709 s |
| model | phase_margin | ≥ 45° | no figure | **no figure** | 709 s |

### sf_cold_high_vdd

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 15.44, startup_en_us 0.19 | | 15 s |
| pump | hold_tristate | ≤ 20 ns | 0.3921 ns | met | 314 s |
| pump | pump_window | ≤ 10 % | 55.45 % | **missed** | 314 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 588 s |
| ring | range_low | ≤ 0.8 GHz | 0.3704 GHz | met | 181 s |
| ring | range_high | ≥ 1.2 GHz | 1.799 GHz | met | 181 s |
| ring | band_overlap | ≥ 10 % | 53.74 % | met | 181 s |
| div | divider_count | 0 cycles | 0 | met | 547 s |
| gate | no_runt | ≥ 40 % | 47.82 % | met | 729 s |
| model | cold_start | ≤ 15 µs | 11.3 µs | met | 1050 s |
| model | bandwidth_low | ≥ 1 MHz | 2.9 MHz | met | 1050 s |
| model | bandwidth_high | ≤ 3.5 MHz | 3.259 MHz | met | 1050 s |
| model | phase_margin | ≥ 45° | 49.14° | met | 1050 s |

### fs_hot_low_vdd

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 1.95, startup_en_us 11.97 | | 25 s |
| pump | hold_tristate | ≤ 20 ns | no figure | **no figure** | 689 s |
| pump | pump_window | ≤ 10 % | no figure | **no figure** | 689 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 467 s |
| ring | range_low | ≤ 0.8 GHz | 0.3671 GHz | met | 174 s |
| ring | range_high | ≥ 1.2 GHz | 1.402 GHz | met | 174 s |
| ring | band_overlap | ≥ 10 % | 29.61 % | met | 174 s |
| div | divider_count | 0 cycles | 0 | met | 462 s |
| gate | no_runt | ≥ 40 % | 40.56 % | met | 596 s |
| model | cold_start | ≤ 15 µs | 11.3 µs (from the decks) | met | 989 s |
| model | bandwidth_low | ≥ 1 MHz | 0.3847 MHz (from the decks) | **missed** | 989 s |
| model | bandwidth_high | ≤ 3.5 MHz | 0.4605 MHz (from the decks) | met | 989 s |
| model | phase_margin | ≥ 45° | 32.05° (from the decks) | **missed** | 989 s |

### fs_cold_high_vdd

| bench | row | limit | figure | verdict | wall time |
|---|---|---|---|---|---|
| bias | no row | | i_cp_ua 3.89, startup_en_us 1.77 | | 17 s |
| pump | hold_tristate | ≤ 20 ns | no figure | **no figure** | 372 s |
| pump | pump_window | ≤ 10 % | no figure | **no figure** | 372 s |
| pfd | no_gain_inversion | 0 cycles | 0 | met | 578 s |
| ring | range_low | ≤ 0.8 GHz | 0.3491 GHz | met | 152 s |
| ring | range_high | ≥ 1.2 GHz | 1.699 GHz | met | 152 s |
| ring | band_overlap | ≥ 10 % | 48.54 % | met | 152 s |
| div | divider_count | 0 cycles | 0 | met | 638 s |
| gate | no_runt | ≥ 40 % | 28.77 % | **missed** | 836 s |
| model | cold_start | ≤ 15 µs | 11.3 µs (from the decks) | met | 995 s |
| model | bandwidth_low | ≥ 1 MHz | 0.7477 MHz (from the decks) | **missed** | 995 s |
| model | bandwidth_high | ≤ 3.5 MHz | 0.9318 MHz (from the decks) | met | 995 s |
| model | phase_margin | ≥ 45° | 45.24° (from the decks) | met | 995 s |

## Causes

### The pump's current (pll_bias, ib_cp)

ib_cp is I3 = (Vsg of an lvt PFET − Vgs of an NFET)/R3, about 0.6 V across R3. At the locked corners the
PFET's threshold, the NFET's and R3 move together, and the bias bench gave 9.91 to 10.55 µA
(`signoff sim signoff/jampll.toml bias`, five corners, schematic, 2026-12-20). The crossings pull them
apart:

| corner | what moves (thresholds as magnitudes) | i_cp_ua | pump current against its setting |
|---|---|---|---|
| ss_cold_rc_low | lvt PFET threshold up, R3 low | 15.12 | gain_up_ratio_p4 1.56 |
| sf_hot_low_vdd | lvt PFET threshold up, NFET down, R3 typical | 12.87 | gain_up_ratio_p4 1.35 |
| sf_cold_high_vdd | the same at -40 °C | 15.44 | gain_up_ratio_p4 1.58 |
| ff_hot_low_vdd | P, N and R3 together (low supply only) | 9.98 | gain_up_ratio_p4 1.01 |
| ff_hot_low_vdd_rc_high | lvt PFET threshold down, R3 high | 3.23 | 51.1 µA of 160 µA at P = 4 (model, from the decks) |
| fs_hot_low_vdd | lvt PFET threshold down, NFET up, R3 typical | 1.95 | 30.7 µA of 160 µA (model, from the decks) |
| fs_cold_high_vdd | the same at -40 °C | 3.89 | 62.5 µA of 160 µA (model, from the decks) |

i_cp_ua is the bias bench's figure, gain_up_ratio_p4 the pump bench's (the charge of an UP pulse 100 ps
wider, as a share of the setting's), and the model's Icp is its fitted pump current at N = 16 from the
model run's own pump deck (`crossings/model_from_decks.py`).

A shift of 90 to 150 mV in the lvt PFET's threshold is 15 to 25 % of the 0.6 V across R3, and any NFET
shift the other way adds to it, so the cell multiplies a P-to-N skew or a resistor corner against the
devices instead of cancelling it. The pump mirrors ib_cp, so pump_window misses by the same share
wherever the current is high. Where the pump carries less than half its setting before hold, the pump
bench's tristate case tests nothing, so its post stops ("the pump was not on before hold") and neither
pump row gets a figure. `crossings/model_from_decks.py` (below) runs the same post with the tristate
case left out on the model run's own pump deck, which is the pump bench's deck at the same corner. Its
window_error_pct is 68.68 % at ff_hot_low_vdd_rc_high, 81.21 % at fs_hot_low_vdd and 62.22 % at
fs_cold_high_vdd (in `pump/post_from_decks.log` of each model run).

### The loop's bandwidth (model bench)

The unity-gain frequency follows the pump's current. Where the pump is weak it falls below 1 MHz, and at
fs_hot_low_vdd it comes down near the filter's zero, so the phase margin falls too. Where the pump is
strong, the bandwidth still stays under 3.5 MHz, with 7 to 10 % to spare: 3.145 MHz at ss_cold_rc_low,
where R2 is low as well, and 3.259 MHz at sf_cold_high_vdd.

The model bench's fit reads the pump's currents through the pump bench's post script, so it stops with
it where the pump is under half its setting. For those corners `crossings/model_from_decks.py` runs the model
bench's own fit and report on the decks that the stopped run had finished, with the tristate case left
out (tested in `tests/test_crossings_model_from_decks.py`). `crossings/run_one.sh` runs it after a model
run that stopped once its decks had run, into `build/crossings/model_from_decks.CORNER.log`. It
simulates nothing, and takes about 30 s when you run it yourself:

    .venv/bin/python crossings/model_from_decks.py build/signoff/crossings-fs_hot_low_vdd.sim.model/spec/model/fs_hot_low_vdd fs_hot_low_vdd 1.71

These figures are marked "from the decks" in the tables.

At ss_cold_rc_low the model bench stopped in its start-up fit with "the record is still moving in its
last tenth". In the ramp start-up deck the ring's bias current, i(vmib), swings by up to 2.5 % about
11.0 µA in the record's last tenth, without drifting. model/fit.py's settle_time takes the last sample as the final value
with a 2 % band, so the ripple reads as movement. The loop figures of that run come from
`crossings/model_from_decks.py ... --loop-only`, which fits without the start-up decks and gives no cold
start.

### The bias start-up

The bias bench's start-up from en (startup_en_us, the last output to settle within 2 %) is 5.21 µs at
ff_hot_low_vdd_rc_high and 11.97 µs at fs_hot_low_vdd, and ib_cp is the slow output. The controller waits
5.0 µs in BIAS (BIAS_WAIT_CYCLES = 250). The model's cold start takes the bias as settled at the end of
that wait (its start-up decks watch the ring's bias current only), so its cold_start_us does not show
this. At ff_hot_low_vdd_rc_high the supply-ramp copy of the bias bench also ended at 1.53 µA on ib_cp,
against 3.23 µA from the operating point and from the en step: the cell there either has a second,
lower state or had not settled 2 µs after the ramp.

### The detector at sf_hot_low_vdd (pll_pfd)

no_gain_inversion misses with 42 wrong-sign cycles (40 in the offset runs, 2 in the static runs at
-19.42 and -19.44 ns), and gain_err_pct is 128 %. In the offset run at -0.5 % (pfd_run_18), UP is held
fully on for 15 cycles as the phase error grows from 18 to 19.6 ns. Then, as the two edges pass each
other (within about 0.4 ns of 2π), the pending edge is lost: the detector reads the small lead of the
other sign and DN's pulses are wider for the next five cycles. The static runs that miss sit at the same
point. The memory's take and consume paths are races of precharged nodes against evaluating NFETs. The
PDK's sf section at 125 °C and 1.71 V slows the PFETs and speeds the NFETs, and this is where the race
tips. The inner nodes were not probed (the deck records UP and DN only), so this cause is not confirmed.
The same bench at sf_cold_high_vdd, at fs_hot_low_vdd and at fs_cold_high_vdd has no wrong cycle.

### The stopped ring under an open gate at fs_cold_high_vdd (pll_ring, pll_gate)

no_runt misses with 28.77 % in the gate bench's case (c), where ring_en drops at ten phases with gate_en
held high. Of 48 ck pulses, one was cut short by the ring's stop, and it reached the lane
(`stop:` line of the bench's log). The ring's en is meant to end ck's last pulse whole, and the gate's
clear to act in ck's low phase, so a stop in any order never cuts a lane pulse. At fs (slower NFETs,
faster PFETs), -40 °C and 1.89 V one stop phase cuts a pulse all the same. The other six crossings cut
none. The cause was not traced further.

## Crossings that miss

Every miss and every row left without a figure, with the block that holds the cause:

| crossing | row | figure | block |
|---|---|---|---|
| ss_cold_rc_low | pump_window | 49.16 % | pll_bias (ib_cp) |
| sf_hot_low_vdd | pump_window | 29.26 % | pll_bias (ib_cp) |
| sf_cold_high_vdd | pump_window | 55.45 % | pll_bias (ib_cp) |
| ff_hot_low_vdd_rc_high | pump_window, hold_tristate | no figure (pump 51.1 µA of 160 µA; window_error_pct 68.68 % from the decks) | pll_bias (ib_cp) |
| fs_hot_low_vdd | pump_window, hold_tristate | no figure (pump 30.7 µA of 160 µA; window_error_pct 81.21 % from the decks) | pll_bias (ib_cp) |
| fs_cold_high_vdd | pump_window, hold_tristate | no figure (pump 62.5 µA of 160 µA; window_error_pct 62.22 % from the decks) | pll_bias (ib_cp) |
| ff_hot_low_vdd_rc_high | bandwidth_low | 0.659 MHz (from the decks) | pll_bias (ib_cp) |
| fs_hot_low_vdd | bandwidth_low | 0.385 MHz (from the decks) | pll_bias (ib_cp) |
| fs_hot_low_vdd | phase_margin | 32.05° (from the decks) | pll_bias (ib_cp) |
| fs_cold_high_vdd | bandwidth_low | 0.748 MHz (from the decks) | pll_bias (ib_cp) |
| sf_hot_low_vdd | no_gain_inversion | 42 cycles | pll_pfd |
| sf_hot_low_vdd | cold_start, bandwidth_low, bandwidth_high, phase_margin | no figure (the fit refuses the detector's transfer) | pll_pfd |
| ss_cold_rc_low | cold_start | no figure (the start-up fit's settling check) | model/fit.py |
| fs_cold_high_vdd | no_runt | 28.77 % | pll_ring (stop), pll_gate |

The model's bandwidth rows also have no figure from the bench itself at ff_hot_low_vdd_rc_high,
fs_hot_low_vdd, fs_cold_high_vdd and ss_cold_rc_low. Their figures above come from the same runs' decks.

Two figures meet with little to spare: no_runt at fs_hot_low_vdd (40.56 %, against 44.13 % at ss_hot,
the worst locked corner, in the CI pre-run of ed16fc5) and phase_margin at fs_cold_high_vdd (45.24°, from the decks).

When you mend a block, rerun its bench at these crossings with `crossings/run_one.sh`. The corners stay
in `crossings/crossings.toml`, so `make crossings` keeps every case. The crossings that show a miss
above are the ones worth adding to the corners that CI judges: ss_cold_rc_low and
ff_hot_low_vdd_rc_high (the passives against the devices), fs_hot_low_vdd (the weakest pump, the lowest
bandwidth and phase margin, and the slowest bias start-up), sf_cold_high_vdd (the strongest pump),
sf_hot_low_vdd (the detector), and fs_cold_high_vdd (the cut pulse). ff_hot_low_vdd met every row.

## The loop at the supply and temperature crossings

The loop's bandwidth and phase margin are judged by the model bench at the locked corners. Its rows
must also hold where supply and temperature cross within each process, so `make crossings-loop` runs
the model and pump benches at tt, ss and ff, each at 1.71 and 1.89 V and at −40 and 125 °C, with the
passives at the process's own corner (ss with resistors and capacitors high, ff with them low). Four of
those twelve are the locked ss_cold, ss_hot, ff_cold and ff_hot. The other eight are in
`crossings/crossings.toml` (ff_hot_low_vdd was already there). The figures below are from
`make crossings-loop`'s runs (`crossings/run_one.sh`, five at a time, 2026-12-23, commit 98c96eb, the
detector with its 330 to 580 ps reset). The model bench reads the detector and pump's gain at lock with
its lock gain deck, so the bandwidth and margin are those of the loop at lock. Every row was met.

| corner | lock gain over the setting, N = 16 / 20 / 24 | bandwidth_low | bandwidth_high | phase_margin | pump_window |
|---|---|---|---|---|---|
| tt_cold_low_vdd | 0.949 / 0.949 / 0.953 | 1.672 MHz | 2.094 MHz | 49.66° | 4.06 % |
| tt_hot_low_vdd | 0.976 / 0.964 / 0.967 | 1.529 MHz | 1.660 MHz | 50.72° | 5.29 % |
| tt_cold_high_vdd | 1.009 / 1.017 / 1.019 | 1.916 MHz | 2.185 MHz | 50.74° | 2.97 % |
| tt_hot_high_vdd | 0.981 / 0.980 / 0.998 | 1.456 MHz | 1.686 MHz | 49.42° | 2.38 % |
| ss_cold_high_vdd | 1.077 / 1.071 / 1.069 | 1.805 MHz | 2.321 MHz | 48.13° | 8.05 % |
| ss_hot_high_vdd | 1.062 / 1.077 / 1.080 | 1.716 MHz | 1.886 MHz | 49.14° | 6.82 % |
| ff_cold_low_vdd | 1.005 / 0.988 / 0.984 | 1.544 MHz | 2.079 MHz | 46.38° | 2.13 % |
| ff_hot_low_vdd | 0.968 / 0.964 / 0.965 | 1.428 MHz | 1.575 MHz | 48.26° | 2.84 % |

The least margin of the crossings, 46.38° at ff_cold_low_vdd, lies beside the locked ff_cold's 46.26°
(model bench, same commit). cold_start read 12.11 µs and hold_tristate at most 0.48 ns at every one of
them. The sections above, and the skewed and passive crossings in them, were run on the first-cut
detector, whose reset was 160 to 275 ps; they were not run again with the longer reset.
