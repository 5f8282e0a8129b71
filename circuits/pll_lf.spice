* pll_lf: third-order passive loop filter (jampll)
*
* Ports: cp vco vss
*   cp   pump output (pll_cp vctrl): C1 to vss, R2 + C2 in series to vss
*   vco  ring control input (pll_ring vctrl): R3 from cp, C3 to vss
*
* Targets: Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", section IV,
* equations 1 to 6, for Icp = 10 uA x N, Kvco 300 MHz/V, 1.8 MHz, 55 deg, 10 dB at 50 MHz, C3 <= C1/10.
* Recompute the five targets below from the measured Kvco; the unit counts and lengths follow from them.
*
* Kit data (models_capacitors.spice, models_resistors.spice, parameters_*_nom.spice):
*   cap_mim_m3_1: C = 2.0 fF/um^2 x (w + 0.15 um)(l + 0.15 um) per unit
*   res_high_po : R = 325 ohm/sq x (l + 0.247 um) / weff + 345.83 ohm / (weff + 0.1558 um) (one head),
*                 weff = w - 0.001 um for w >= 0.69 um

.subckt pll_lf cp vco vss
* c2-node: nc2
* Targets re-sized from the first cut (4.9 pF, 72 pF, 4.0 kohm, 0.49 pF, 20 kohm at 300 MHz/V) for the
* ring's measured gain at the typical lock point, 366 MHz/V (ring bench at tt, band 2 at 0.99 V, via the
* loop bench's ring run): every impedance x 300/366, so every time constant, and with them 1.8 MHz and
* 53.9 deg of the continuous-time open loop (model/filter.py), stay as in the first cut.
* Kept for the redesigned ring: its gain at the loop's lock points is 253 .. 484 MHz/V over the five corners
* (the bands that the search picks and their neighbours inside vlo .. vhi), and the sampled model gives
* 1.45 .. 2.46 MHz and at least 50.0 deg there (model bench at the five corners, schematic, 2026-12-21:
* figures formed from those runs' records, the ring start-up's ramp case left out; the CI run's figures
* are in the README), inside the bandwidth and margin rows, so the filter was not re-sized.
* R3 is sized with the ring's own lag counted: the ring's frequency follows vctrl through the pole of
* its V-to-I mirror (8.7 .. 11.8 ns at the ss corners' lock points, loop bench's settled-curve run,
* extracted ring, 2026-12-22), which attenuates the reference ripple as R3 C3 does and costs phase at the
* loop's bandwidth as R3 C3 does. T3 = R3 C3 is therefore sized so that it and a ring lag of 5 ns, below
* every measured one, give 10 dB at 50 MHz together (model/filter.py, t3_with_ring_lag). At 20.0 kohm
* (R3 C3 alone for 10 dB) the loop bench's model, ring lag included, gave 44.4 deg at ss_cold.
.param c1_t = 5.98p c2_t = 87.8p c3_t = 0.598p r2_t = 3.28k r3_t = 7.31k

* MIM units: small unit 15.5 x 15.5 um = 0.4898 pF (C1, C3); large unit 30 x 30 um = 1.8181 pF (C2)
.param cu_s = {2.0e-15*(15.5+0.15)*(15.5+0.15)}
.param cu_l = {2.0e-15*(30+0.15)*(30+0.15)}
.param n_c1 = {max(1, floor(c1_t/cu_s + 0.5))}   $ 5.98 pF / 0.4898 pF -> 12 units = 5.878 pF
.param n_c2 = {max(1, floor(c2_t/cu_l + 0.5))}   $ 87.8 pF / 1.8181 pF -> 48 units = 87.27 pF
.param n_c3 = {max(1, floor(c3_t/cu_s + 0.5))}   $ 0.598 pF / 0.4898 pF -> 1 unit = 0.4898 pF (C3 <= C1/10 kept)
* res_high_po lengths: R2 on the 1.41 um width (weff 1.409, head 221 ohm), R3 on 0.69 um (weff 0.689, head 409 ohm)
.param l_r2 = {(r2_t - 345.83/(1.409+0.1558))*1.409/325 - 0.247}   $ 3.28 kohm -> 13.0 um, one device
* C3 rounds down to one unit, so R3 is raised by c3_t over that unit to keep the target's T3 = 4.37 ns
* (with a 5 ns ring lag, 10.0 dB at 50 MHz on C3, 10.3 dB with the vco node's 30 fF of wire), as
* model/filter.py's units() sizes it
.param r3_u = {r3_t*c3_t/(n_c3*cu_s)}   $ 7.31 kohm x 0.598 pF / 0.4898 pF -> 8.92 kohm
.param l_r3 = {(r3_u - 345.83/(0.689+0.1558))*0.689/325 - 0.247}   $ 8.92 kohm -> 17.8 um, one device

xc1 cp  vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m={n_c1}       $ C1: n_c1 units in parallel
xr2 cp  nc2 vss sky130_fd_pr__res_high_po_1p41 l={l_r2}             $ R2: wide body for matching and low 1/f
xc2 nc2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={n_c2}           $ C2: n_c2 large units in parallel
xr3 cp  vco vss sky130_fd_pr__res_high_po_0p69 l={l_r3}             $ R3
xc3 vco vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m={n_c3}       $ C3: one unit, 0.49 pF = C1/12 (C3 <= C1/10 kept)
cw_nc2 nc2 vss 50f   $ estimated wire load: R2 to the 48-unit C2 array
cw_vco vco vss 20f   $ estimated wire load: R3 to the ring's control input (the ring's gate load is in pll_ring)
.ends pll_lf
