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
xi1p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- clamps while en is low: PMOS gates to vdda, NMOS gates to vss (small: they only hold nodes, no DC)
xcvp vp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp6 pd6 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg6 g6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcns ns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- start-up
* xsup: weak pull-up of st, long so that it sources only about 1-2 uA (W = 1 um: the 0.42 um x 20 um pfet
*       bin has a negative pclm at ss and is refused by ngspice)
xsup st enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsck: holds st low while en is low
xsck st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xsk: senses the core (gate vn ~0.8 V when running); strong enough to beat xsup by >10x
xsk st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xss: kicks vp down while st is high; small, so it does not load vp once st is low
xss vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- constant-gm core
* PMOS unit 8/2 lvt: L = 2 um for mirror accuracy and lower flicker; W/L = 4 keeps Vsg near 0.75 V
xmp1 vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M1 2/2: W/L = 1 sets Icore with R1; L = 2 um limits channel-length modulation of the loop
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2 = 4 x M1 (K = 4), same unit for matching
xm2 vp vn vs2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R1 about 14.5 kohm: Icore ~ 7.7 uA at tt, 27 C
xr1 vs2 vss vss sky130_fd_pr__res_high_po_0p35 l=14

* ---- V_GS/R cell (CTAT half of the flat current)
* xmp3 feeds M5 with Icore (same unit and m as the core)
xmp3 g6 vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M5 8/2 lvt: its Vgs (~0.55 V) is the reference across R2; lvt keeps g6 = Vgs5 + Vgs6 low (~1.2 V)
xm5 g6 vr vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M6 8/1 lvt follower: low Vgs so that xmp3 stays saturated at 1.71 V
xm6 pd6 g6 vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R2 about 95 kohm: Ivgs ~ 5.7 uA at tt, 27 C; its length sets the PTAT/CTAT balance
xr2 vr vss vss sky130_fd_pr__res_high_po_0p35 l=96
* xmp6: diode that carries Ivgs, same unit as the core
xmp6 pd6 pd6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- flat sum: Icore/3 + (4/3)*Ivgs ~ 10.4 uA into the NMOS diode xmns
xmp7 ns vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp8 ns pd6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS mirror unit 16/8 (128 um2): long L and large area for low flicker noise and mirror accuracy; W/L = 2
* keeps Vds,sat near 0.15 V, since the consumer's pfet_01v8 diode leaves only ~0.25 V at ss, 1.71 V, -40 C
xmns ns ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xocp ib_cp ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xorg ib_ring ns vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- constant-gm outputs: (4/3)*Icore ~ 10.2 uA into xmnd
xmp9 nd vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xodv ib_div nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xopf ib_pfd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- estimated wire loads (block not drawn): gate nets across the mirror rows, and each output's stub
cw_vp vp vss 10f
cw_ns ns vss 10f
cw_nd nd vss 10f
cw_cp ib_cp vss 10f
cw_ring ib_ring vss 10f
cw_div ib_div vss 10f
cw_pfd ib_pfd vss 10f
.ends pll_bias
