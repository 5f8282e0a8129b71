* pll_lf: third-order passive loop filter (jampll)
*
* Ports: cp vco vss
*   cp   pump output (pll_cp vctrl): C1 to vss, R2 + C2 in series to vss
*   vco  ring control input (pll_ring vctrl): R3 from cp, C3 to vss
*
* Targets: Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", section IV,
* equations 1 to 6 (model/filter.py, carmo), for Icp = 10 uA x N, 10 dB at 50 MHz, C3 <= C1/10, at the
* geometric middle of the ring's measured gain at the loop's lock points, 267 .. 496 MHz/V (ring deck at
* the five corners, the bands that the controller's search picks and their neighbours, schematic,
* 2026-12-20), so that the margin's peak sits at the geometric middle of the corners' unity-gain
* frequencies; the design's fc and margin (1.791 MHz, 56.8 deg) are trimmed until the sampled model
* gives 1.8 MHz at that middle and 55 deg there (model/filter.py, resize_from_runs).
*
* Kit data (models_capacitors.spice, models_resistors.spice, parameters_cap_nom.spice,
* parameters_res_nom.spice):
*   cap_mim_m3_1: C = 2.0 fF/um^2 x (w + 0.15 um)(l + 0.15 um) per unit
*   res_high_po : R = 325 ohm/sq x (l + 0.247 um) / weff + 345.83 ohm / (weff + 0.1558 um) (one head),
*                 weff = w - 0.001 um for w >= 0.69 um

.subckt pll_lf cp vco vss
* c2-node: nc2
* Targets (model/filter.py): C1 5.59 pF, C2 92.7 pF, R2 3.22 kohm; C3 one small unit, at most C1/10; R3 for
* T3 = 9.55 ns (10 dB at 50 MHz) on that C3.
.param c1_t = 5.59p c2_t = 92.7p c3_t = 0.559p r2_t = 3.216k r3_t = 19.49k

* MIM units: small unit 15.5 x 15.5 um = 0.4898 pF (C1, C3); large unit 30 x 30 um = 1.8181 pF (C2)
.param cu_s = {2.0e-15*(15.5+0.15)*(15.5+0.15)}
.param cu_l = {2.0e-15*(30+0.15)*(30+0.15)}
.param n_c1 = {max(1, floor(c1_t/cu_s + 0.5))}   $ 5.59 pF / 0.4898 pF -> 11 units = 5.388 pF
.param n_c2 = {max(1, floor(c2_t/cu_l + 0.5))}   $ 92.7 pF / 1.8181 pF -> 51 units = 92.72 pF
.param n_c3 = {max(1, floor(c3_t/cu_s + 0.5))}   $ 0.559 pF / 0.4898 pF -> 1 unit = 0.4898 pF = C1/11 (C3 <= C1/10)
* res_high_po lengths: R2 on the 1.41 um width (weff 1.409, head 221 ohm), R3 on 0.69 um (weff 0.689, head 409 ohm)
.param l_r2 = {(r2_t - 345.83/(1.409+0.1558))*1.409/325 - 0.247}   $ 3.216 kohm -> 12.7 um, one device
.param l_r3 = {(r3_t - 345.83/(0.689+0.1558))*0.689/325 - 0.247}   $ 19.49 kohm -> 40.2 um, one device

xc1 cp  vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m={n_c1}       $ C1: n_c1 units in parallel
xr2 cp  nc2 vss sky130_fd_pr__res_high_po_1p41 l={l_r2}             $ R2: wide body for matching and low 1/f
xc2 nc2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={n_c2}           $ C2: n_c2 large units in parallel
xr3 cp  vco vss sky130_fd_pr__res_high_po_0p69 l={l_r3}             $ R3
xc3 vco vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m={n_c3}       $ C3: one unit, C1/11
cw_nc2 nc2 vss 50f   $ estimated wire load: R2 to the 51-unit C2 array
cw_vco vco vss 20f   $ estimated wire load: R3 to the ring's control input (the ring's gate load is in pll_ring)
.ends pll_lf
