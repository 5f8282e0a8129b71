* pll_bias: constant-gm bias for jampll, with start-up, enable and flat outputs
*
* Ports: vdda vss en ib_cp ib_ring ib_div ib_pfd
*   en       high = run; low = core, start-up and every output off (leakage only)
*   ib_*     each a 10 uA current SUNK from the consumer's pin to vss by an NMOS mirror drain;
*            the consumer's pin is a diode-connected PFET from its supply.
*            ib_cp, ib_ring: flat current  I = Icore/3 + (4/3)*Vgs5/R2   (I(125 C)/I(-40 C) = 1 +- 0.1)
*            ib_div, ib_pfd: plain constant-gm current (4/3)*Icore (rises with temperature, tracks logic speed)
*
* Core: beta multiplier.  M2 is 4x M1 with R1 in its source, so
*   Icore = 2/(uCox*(W/L)1*R1^2) * (1 - 1/sqrt(4))^2  (about 7.7 uA at tt, 27 C).
*   It rises with temperature (mobility falls), about 1.6x from -40 to 125 C at tt.
* V_GS/R cell: M5 (fed with Icore) and follower M6 hold Vgs5 across R2, so Ivgs = Vgs5/R2 (about 5.7 uA),
*   which falls with temperature (Vth falls, res_high_po rises).  The sum Icore/3 + (4/3)*Ivgs is flat.
* Start-up: while the core carries no current vn is low, xsk is off, the weak xsup pulls st high and xss pulls
*   vp down, which turns the PMOS mirror on.  Once vn rises, xsk pulls st low and xss is off.
* PMOS mirrors are pfet_01v8_lvt: the plain pfet_01v8 needs 1.2-1.4 V of Vsg at these currents, which leaves no
*   room for the V_GS/R stack at 1.71 V.  res_high_po_0p35: 325 ohm/sq (kit parameters_res_nom.spice),
*   about 0.99 kohm per um of length plus a 0.7 kohm head.
*
.subckt pll_bias vdda vss en ib_cp ib_ring ib_div ib_pfd

* ---- enable inverter (enb = not en), minimum logic sizes, it switches once
xi1p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum logic size, W = 2x the NFET; switches once
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, logic only; switches once

* ---- clamps while en is low: PMOS gates to vdda, NMOS gates to vss (small: they only hold nodes, no DC)
xcvp vp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds vp at vdda while off, no DC
xcp6 pd6 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds pd6 at vdda while off, no DC
xcvn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds vn at vss while off, no DC
xcg6 g6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds g6 at vss while off, no DC
xcns ns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds ns at vss while off, no DC
xcnd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds nd at vss while off, no DC

* ---- start-up
* xsup: weak pull-up of st, long so that it sources only about 1-2 uA (W = 1 um: the 0.42 um x 20 um pfet
*       bin has a negative pclm at ss and is refused by ngspice)
xsup st enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L = 16 um: weak pull-up, ~1-2 uA; W = 1 um (0.42 um bin refused, see above)
xsck st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds st low while en is low; minimum size, logic only
xsk st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ senses the core (vn ~0.8 V running); W/L = 1 beats xsup (W/L = 1/16) by >10x
xss vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kicks vp down while st is high; small, so it does not load vp once st is low

* ---- constant-gm core
* PMOS unit 8/2 lvt: L = 2 um for mirror accuracy and lower flicker; W/L = 4 keeps Vsg near 0.75 V
xmp1 vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ core PMOS diode, lvt unit 8/2 x 3 carries Icore
xmp2 vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ core PMOS mirror, same unit and m as xmp1 (1:1)
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W/L = 1 sets Icore with R1; L = 2 um limits channel-length modulation
xm2 vp vn vs2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ m = 4: K = 4 x M1, same 2/2 unit for matching
xr1 vs2 vss vss sky130_fd_pr__res_high_po_0p35 l=14   $ ~14.5 kohm (14 um x 0.99 kohm/um + 0.7 kohm head): Icore ~7.7 uA at tt, 27 C

* ---- V_GS/R cell (CTAT half of the flat current)
xmp3 g6 vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ feeds M5 with Icore: same unit and m as the core
xm5 g6 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt 8/2: Vgs (~0.55 V) is the reference across R2; lvt keeps g6 = Vgs5 + Vgs6 ~1.2 V
xm6 pd6 g6 vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt 8/1 follower: low Vgs keeps xmp3 saturated at 1.71 V
xr2 vr vss vss sky130_fd_pr__res_high_po_0p35 l=96   $ ~95 kohm: Ivgs ~5.7 uA at tt, 27 C; its length sets the PTAT/CTAT balance
xmp6 pd6 pd6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ diode that carries Ivgs, same unit and m as the core

* ---- flat sum: Icore/3 + (4/3)*Ivgs ~ 10.4 uA into the NMOS diode xmns
xmp7 ns vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ m = 1 of the core m = 3: Icore/3
xmp8 ns pd6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ m = 4 of xmp6 m = 3: (4/3)*Ivgs
* NMOS mirror unit 16/8 (128 um2): long L and large area for low flicker noise and mirror accuracy; W/L = 2
* keeps Vds,sat near 0.15 V, since the consumer's pfet_01v8 diode leaves only ~0.25 V at ss, 1.71 V, -40 C
xmns ns ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ NMOS mirror unit 16/8 (see above), diode for the flat sum ~10.4 uA
xocp ib_cp ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmns: flat 10 uA for the pump
xorg ib_ring ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmns: flat 10 uA for the ring

* ---- constant-gm outputs: (4/3)*Icore ~ 10.2 uA into xmnd
xmp9 nd vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ m = 4 of the core m = 3: (4/3)*Icore
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same 16/8 NMOS mirror unit as xmns, diode for (4/3)*Icore
xodv ib_div nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmnd: constant-gm 10 uA for the divider
xopf ib_pfd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmnd: constant-gm 10 uA for the PFD

* ---- estimated wire loads (block not drawn): gate nets across the mirror rows, and each output's stub
cw_vp vp vss 10f   $ estimated wire load: vp gate net across the PMOS mirror row
cw_ns ns vss 10f   $ estimated wire load: ns gate net across the NMOS mirror row
cw_nd nd vss 10f   $ estimated wire load: nd gate net across the NMOS mirror row
cw_cp ib_cp vss 10f   $ estimated wire load: output stub
cw_ring ib_ring vss 10f   $ estimated wire load: output stub
cw_div ib_div vss 10f   $ estimated wire load: output stub
cw_pfd ib_pfd vss 10f   $ estimated wire load: output stub
.ends pll_bias
