* pll_bias: constant-gm bias for jampll, with start-up, enable, a flat-in-temperature ring current and a
* corner-independent pump current
*
* Ports: vdda vss en ib_cp ib_ring ib_div ib_pfd
*   en       high = run; low = core, start-up and every output off (leakage only)
*   ib_*     each a 10 uA current SUNK from the consumer's pin to vss by an NMOS mirror drain;
*            the consumer's pin is a diode-connected PFET from its supply.
*            ib_ring: flat-in-temperature current  I = Icore/3 + (4/3)*Vgs5/R2   (I(125 C)/I(-40 C) = 1 +- 0.1);
*                     its level still follows the resistor corner (lower at ss with res high, higher at ff with res low)
*            ib_cp:   the pump's reference, from a cell of its own that also cancels the resistor corner (below)
*            ib_div, ib_pfd: plain constant-gm current (4/3)*Icore (rises with temperature, tracks logic speed)
*
* Core: beta multiplier.  M2 is 4x M1 with R1 in its source, so
*   Icore = 2/(uCox*(W/L)1*R1^2) * (1 - 1/sqrt(4))^2  (about 7.7 uA at tt, 27 C).
*   It rises with temperature (mobility falls), about 1.6x from -40 to 125 C at tt.
* V_GS/R cell: M5 (fed with Icore) and follower M6 hold Vgs5 across R2, so Ivgs = Vgs5/R2 (about 5.7 uA),
*   which falls with temperature (Vth falls, res_high_po rises).  The sum Icore/3 + (4/3)*Ivgs is flat.
* ib_cp cell (the pump's current must sit within its row's 10 % of P x 40 uA at every corner, and the kit
*   moves res_high_po by about +-12 % with the resistor corner, which the locked corners pair with ss (res high)
*   and ff (res low)): I3 = (Vsg(xm7) - Vgs(xm8)) / R3, with xm7 a pfet_01v8_lvt in strong inversion carrying
*   I3 itself and xm8 an nfet_01v8 diode carrying I3.  The lvt PFET's threshold moves with the process corner
*   several times more than the NFET's, so at ss the difference rises about as much as R3 rises, and at ff it
*   falls as R3 falls; over temperature xm7's threshold and mobility terms, xm8's threshold and R3's own
*   coefficient nearly cancel.  The cell is self-biased (xm7's current is a PMOS copy of 2 x I3 less the I3
*   that R3 takes), has a start-up of its own like the core's, and shares only the supply and en with the rest.
*   (doc/failures/bias-cp-resistor-corner.md; the bias and pump benches print the result at every corner.)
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
* The ring's ib diode (a degenerated pfet_01v8 in pll_ring) leaves its pin only 0.12 V above vss at ss,
* 1.71 V, -40 C, where the 16/8 unit needs 0.14 V and sat in triode. The ring's pair is therefore 64/4: near
* weak inversion its Vdsat is about 60 mV there (56 mV of margin, bias bench at ss_cold, 2026-12-22). Its
* 256 um2 leave the start-up time as it was at every corner.
xmns ns ns vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ ring pair 64/4 (see above), diode for the flat sum ~10.4 uA
xorg ib_ring ns vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ same 64/4 1:1 with xmns: about 10 uA for the ring

* ---- ib_cp cell: I3 = (Vsg(xm7) - Vgs(xm8)) / R3, about 10 uA at every corner (see the header)
xm7 vss vss cr cr sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the PFET reference: lvt (its threshold carries the process corner); W/L = 1/2 puts it in strong inversion at 10 uA, so its Vsg sits about 0.6 V above xm8's Vgs; gate and drain at vss, n-well on its own source cr
xr3 cr cq vss sky130_fd_pr__res_high_po_0p35 l=55.5   $ R3 ~56 kohm (about 1.0 kohm per um of length at 0.35 um): V(R3) ~0.59 V -> I3 ~10 uA at tt, 27 C; its length sets the level
xm8 cq cq vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ the NFET diode that carries I3 (W/L = 4, about 0.69 V); plain nfet_01v8, whose threshold moves little with the corner
xm9 cc cq vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1:1 copy of I3, same unit as xm8
xm10 cpr cr cc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, gate on cr: holds xm9's drain at cr - Vgs (0.6-0.75 V), near xm8's, so the copy holds at both supply ends (xm7's Vsg, and with it I3, is steep in its current)
xm11 cpr cpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ PMOS diode for I3; L = 4 um keeps the copies' error from channel-length modulation small (their drains sit 0.35-0.65 V below vdda)
xm12 cr cpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 2 x I3 into cr: one I3 for R3, one for xm7
* start-up of the cell (as the core's): while cq is low, xk2 is off, the weak xsu2 pulls st2 high and xs2 pulls
* cpr down, which turns xm12 on; once I3 runs, xk2 holds st2 low and xs2 is off
xsu2 st2 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L = 16 um: weak pull-up, as xsup (same bin)
xsc2 st2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds st2 low while en is low; minimum size, logic only
xk2 st2 cq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ senses the cell (cq 0.65-0.75 V running, only ~0.2 V above threshold at cold): W/L = 10 beats xsu2 (W/L = 1/16) by >100x, so st2 sits near vss and xs2 is off
xs2 cpr st2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kicks cpr down while st2 is high; small, so it does not load cpr once st2 is low
xm14 cs cpr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 1:1 copy of I3 into the output diode
xmcs cs cs vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ NMOS mirror unit 16/8 (long L and 128 um2 for low flicker noise and matching), diode for I3
xocp ib_cp cs vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmcs: about 10 uA for the pump
* clamps while en is low (no DC when on)
xccp cpr en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds cpr at vdda while off, no DC
xccq cq enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds cq at vss while off, no DC
xccs cs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size: holds cs at vss while off, no DC

* ---- constant-gm outputs: (4/3)*Icore ~ 10.2 uA into xmnd
xmp9 nd vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ m = 4 of the core m = 3: (4/3)*Icore
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same 16/8 NMOS mirror unit as xmcs, diode for (4/3)*Icore
xodv ib_div nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmnd: constant-gm 10 uA for the divider
xopf ib_pfd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same unit 1:1 with xmnd: constant-gm 10 uA for the PFD

* ---- estimated wire loads (block not drawn): gate nets across the mirror rows, and each output's stub
cw_vp vp vss 10f   $ estimated wire load: vp gate net across the PMOS mirror row
cw_ns ns vss 10f   $ estimated wire load: ns gate net across the NMOS mirror row
cw_cs cs vss 10f   $ estimated wire load: cs gate net to the pump's output device
cw_nd nd vss 10f   $ estimated wire load: nd gate net across the NMOS mirror row
cw_cp ib_cp vss 10f   $ estimated wire load: output stub
cw_ring ib_ring vss 10f   $ estimated wire load: output stub
cw_div ib_div vss 10f   $ estimated wire load: output stub
cw_pfd ib_pfd vss 10f   $ estimated wire load: output stub
.ends pll_bias
