* pll_cp: current-steering charge pump with hold, preset and window comparators (jampll)
*
* Ports: vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi
*   up/upb, dn/dnb  full-rail complementary pairs from pll_pfd; UP active = up high, DN active = dn high
*   hold            high: every unit steered to the dummy node (tristate)
*   preset          high: vctrl driven to vmid = vdd/2 (about 1.1 kohm Thevenin, > 0.3 mA); low: released
*   p1 p0           00, 01, 10 -> P = 4, 5, 6 units of 40 uA each way (Icp = 10 uA x N)
*   ib              10 uA that pll_bias sinks out of the pin; a diode-connected PFET from vdda feeds it
*   vctrl           pump output (filter node cp)
*   vlo / vhi       full-rail flags: vctrl below about 0.306 vdd (0.55 V at 1.8 V) / above 0.722 vdd (1.30 V)
*
* Topology (after Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", current-steering pump):
*   every unit is a 40 uA source (PFET, UP) or sink (NFET, DN) whose current always flows, through one
*   switch of a pair either into vctrl or into the dummy node 'dmy', which a unity-gain two-stage op-amp
*   holds at vctrl. The units are three groups: A (4 units, always on), B (1 unit, p0), C (2 units, p1);
*   a group that p disables has its mirror gate tied to its rail (off, no current anywhere).
*   hold enters the switch drive in a first stage (NAND2/NOR2); inverters drive the switch gates.
*   All mirrors hang from one 10 uA PFET diode at ib; a 10 uA copy feeds one NFET diode (node nb).
*
* Sizes: the mirror finger is the unit of current: PFET W=20 L=2 and NFET W=5 L=2 each carry 10 uA;
* the PFET finger is wide (20 um) to lower V_SG, so that the ib pin stays about 0.4 V above vss at ss_cold
* for pll_bias's sink (doc/failures/pump-ib-headroom.md);
* L = 2 um keeps the output current flat over the 0.9 V control window (channel-length modulation),
* and the long fingers keep mirror flicker noise low. Junction areas: W x 0.29 um diffusion.

.subckt pll_cp vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi

* ---------------- bias: ib diode (10 uA in), NFET diode nb (10 uA)
xpib  ib  ib  vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ one PFET finger = 10 uA reference (diode)
xpnb  nb  ib  vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ 1:1 copy, 10 uA into the NFET diode
xnnb  nb  nb  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=2 m=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}        $ one NFET finger = 10 uA reference (diode)

* ---------------- ratio bits: group gate nodes pga/pgb/pgc (PFET) and nga/ngb/ngc (NFET)
xip0p p0b p0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}    $ static inverter, minimum-ish
xip0n p0b p0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}   $ static inverter, minimum-ish, half the PFET W
xip1p p1b p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ static inverter, minimum-ish
xip1n p1b p1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}   $ static inverter, minimum-ish, half the PFET W
* group B (p0): pass the bias when p0 high, else clamp the gate to the rail (source off)
xpgb  ib  p0b  pgb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ pass gate (PFET half), carries no DC current
xpgbn ib  p0   pgb vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ NFET half: ib sits ~1 V below vdda, too low for the PFET alone at ss_cold
xpub  pgb p0   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ clamp to vdda when disabled
xngb  nb  p0   ngb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}    $ pass gate (NFET half)
xngbp nb  p0b  ngb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ PFET half
xndb  ngb p0b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}    $ clamp to vss when disabled
* group C (p1)
xpgc  ib  p1b  pgc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ pass gate (PFET half), as group B; carries no DC current
xpgcn ib  p1   pgc vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ NFET half, as group B: ib too low for the PFET alone at ss_cold
xpuc  pgc p1   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ clamp to vdda when disabled; minimum size, logic only
xngc  nb  p1   ngc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ pass gate (NFET half), as group B
xngcp nb  p1b  ngc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ PFET half, as group B
xndc  ngc p1b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ clamp to vss when disabled; minimum size, logic only

* ---------------- switch drive: two stages for each of the four switch gates
* Stage 1 folds hold in (a NAND2 or a NOR2 a gate); stage 2 is an inverter that drives the switch gates.
* For matched UP and DN charge, what counts is that each output switch conducts for the width of its input
* pulse: stage 1 is sized for equal rise and fall delay (PFET/NFET drive ratio about 2.5: NAND2 Wp = 1.25 Wn
* with two NMOS in series, NOR2 Wp = 5 Wn with two PMOS in series), so both sides see the same stage-1
* timing, and the output-gate drivers of stage 2 are trimmed as said below. (The first cut had one stage, NAND2 for the UP output and NOR2 for the
* DN output, with unequal rise and fall: UP made before it broke and DN broke before it made, and matched
* pulses gave net UP charge; doc/failures/pump-switch-drive-skew.md.)
*   gua  = NAND(up, holdb)   low while UP is active  -> su_d = INV(gua): UP dummy PFETs off while UP is active
*   gub  = NOR(upb, hold)    high while UP is active -> su_o = INV(gub): UP output PFETs on (low)
*   gda  = NAND(dn, holdb)   low while DN is active  -> sd_o = INV(gda): DN output NFETs on (high)
*   gdb  = NOR(dnb, hold)    high while DN is active -> sd_d = INV(gdb): DN dummy NFETs off (low)
* With hold high: gua = gda = 1, gub = gdb = 0, so both output switches are off and both dummies on.
xihp  holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ hold inverter: drives four stage-1 gates, static in use
xihn  holdb hold vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad={0.8*0.29} as={0.8*0.29} pd={2*(0.8+0.29)} ps={2*(0.8+0.29)}   $ hold inverter NFET, Wp/Wn = 2.5
* stage 1 (load: one stage-2 inverter, about 10 fF)
xa1p gua up    vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}   $ NAND2 pull-up, Wp = 1.25 Wn
xa2p gua holdb vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}   $ NAND2 pull-up (hold)
xa1n gua up    sa1  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}   $ NAND2 series pull-down, Wn = 1.2
xa2n sa1  holdb vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}   $ NAND2 series pull-down (hold)
xb1p sb1  upb   vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}   $ NOR2 series pull-up, Wp = 5 Wn
xb2p gub   hold  sb1  vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}   $ NOR2 series pull-up (hold)
xb1n gub   upb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}   $ NOR2 pull-down, Wn = 0.6
xb2n gub   hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}   $ NOR2 pull-down (hold)
xd1p gda dn    vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}   $ NAND2 as gua
xd2p gda holdb vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}   $ NAND2 as gua
xd1n gda dn    sd1  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}   $ NAND2 as gua
xd2n sd1  holdb vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}   $ NAND2 as gua
xc1p sc1  dnb   vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}   $ NOR2 as gub
xc2p gdb   hold  sc1  vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}   $ NOR2 as gub
xc1n gdb   dnb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}   $ NOR2 as gub
xc2n gdb   hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}   $ NOR2 as gub
* stage 2: inverters sized to their switch-gate load (UP: 7 units x 4 um PFET gates, about 45 fF with wire;
* DN: 7 units x 2 um NFET gates, about 25 fF). The dummy-gate drivers and the UP output driver are balanced
* (Wp = 2.4-2.5 Wn; the UP output driver 1.2 times the dummy's, for short edges). The DN output driver is
* trimmed from balance, by simulation and not by a closed-form rule: with balanced drivers the UP output
* switch still conducted for longer than the DN one (switch-gate thresholds, charge shared with the source
* nodes), so the DN output driver has a strong pull-up (turn-on) and a weak pull-down (turn-off), set so that
* matched UP and DN pulses deliver the same charge, and the gain on either side of zero stays near the
* setting, at every corner (net_charge_ps, gain_*_ratio_p*, benches/pump.sp).
xeup su_d gua vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}   $ UP dummy gate driver, PFET
xeun su_d gua vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ UP dummy gate driver, NFET
xfup su_o gub vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}   $ UP output gate driver, PFET: pull-up = turn-off
xfun su_o gub vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}   $ UP output gate driver, NFET: pull-down = turn-on (Wp/Wn = 2.4, balanced)
xgup sd_o gda vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}   $ DN output gate driver, PFET: pull-up = turn-on, strong (trimmed, see above)
xgun sd_o gda vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}   $ DN output gate driver, NFET: pull-down = turn-off, weak (trimmed)
xhup sd_d gdb vdda vdda sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad={2.75*0.29} as={2.75*0.29} pd={2*(2.75+0.29)} ps={2*(2.75+0.29)}   $ DN dummy gate driver, PFET, balanced at 0.55 of the UP dummy driver (0.55 of the load)
xhun sd_d gdb vss  vss  sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad={1.1*0.29} as={1.1*0.29} pd={2*(1.1+0.29)} ps={2*(1.1+0.29)}   $ DN dummy gate driver, NFET

* ---------------- UP sources (PFET, 4 fingers a unit) and their steering pairs
xsua sua ib  vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=16 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ group A: 4 units x 4 fingers = 160 uA
xsub sub pgb vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=4  ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ group B: 1 unit = 40 uA (p0)
xsuc suc pgc vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=8  ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ group C: 2 units = 80 uA (p1)
* steering PFETs: 4 um a unit (W/L 27) so the drop stays under 0.1 V at vctrl = vdd - 0.45
xoua vctrl su_o sua vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ A to vctrl
xdua dmy   su_d sua vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ A to dummy
xoub vctrl su_o sub vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ B to vctrl: m = 1 unit of 4 um
xdub dmy   su_d sub vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ B to dummy: m = 1 unit of 4 um
xouc vctrl su_o suc vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ C to vctrl: m = 2 units of 4 um
xduc dmy   su_d suc vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ C to dummy: m = 2 units of 4 um

* ---------------- DN sinks (NFET, 4 fingers a unit) and their steering pairs
xsda sda nb  vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=16 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}   $ group A: 160 uA
xsdb sdb ngb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4  ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}   $ group B: 40 uA (p0)
xsdc sdc ngc vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8  ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}   $ group C: 80 uA (p1)
* steering NFETs: 2 um a unit (mobility ~2.5x the PFET's)
xoda vctrl sd_o sda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ A to vctrl: m = 4 units of 2 um
xdda dmy   sd_d sda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ A to dummy: m = 4 units of 2 um
xodb vctrl sd_o sdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ B to vctrl: m = 1 unit of 2 um
xddb dmy   sd_d sdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ B to dummy: m = 1 unit of 2 um
xodc vctrl sd_o sdc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ C to vctrl: m = 2 units of 2 um
xddc dmy   sd_d sdc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ C to dummy: m = 2 units of 2 um

* ---------------- dummy buffer: two-stage op-amp in unity gain, dmy follows vctrl
* stage 1: lvt NFET pair (low common-mode limit, reaches vctrl = 0.45 V), lvt PFET mirror load;
* stage 2: lvt PFET common source (64 copies of the 5 uA mirror load, 320 uA, so no systematic offset) over a 320 uA NFET sink.
* The sink must take the whole UP current when DN alone is on (P x 40 uA, up to 240 uA at P = 6, into the dummy
* node) with the common-source device still conducting: 320 uA leaves a third in hand.
xbt   bt  nb   vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}          $ tail 10 uA (one finger)
xb1   bd  dmy  bt  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ pair: wide for weak inversion, small Vgs
xb2   bx  vctrl bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}   $ pair: same as xb1 for matching
xb3   bd  bd   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ mirror diode 5 uA
xb4   bx  bd   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ mirror load: same as xb3 for matching, 5 uA
xbo   dmy bx   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=64 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 64 x 5 uA = 320 uA at balance, sources mA when bx falls
xbs   dmy nb   vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=32 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}        $ 320 uA sink (32 fingers of 10 uA): holds dmy while DN alone is on, which steers all P x 40 uA of UP (<= 240 uA) into dmy
xcc   bx  dmy  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1                                                                     $ Miller cap 0.21 pF (2 fF/um^2 x 10.15^2)
xcd   dmy vss  sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=2                                                                 $ 0.98 pF on the dummy: a 300 ps unbalanced 240 uA pulse moves it < 75 mV

* ---------------- preset: switched divider (2 x 2 kohm, Thevenin ~1.1 kohm) straight onto vctrl.
* Each end is a T-switch: two series switches whose middle node (ta, tb) is parked on dmy (= vctrl)
* while preset is low, so the switch next to the resistor sees ~0 V and leaks nothing into vctrl;
* the outer switch's leakage flows into dmy, which the buffer absorbs. (A transmission gate at vctrl,
* the first cut, sat near mid-rail with V_GS ~ V_T at ss_cold and stretched the settling; see
* doc/failures/pump-preset-tgate.md.)
* Release both halves from one edge: presetb (the PFETs' gates) comes from a driver sized for their 0.3 pF,
* and the NFETs' gates from a second inverter after presetb, whose weak pull-down lets the bottom half go
* about when the top half's PFETs pass their threshold. With preset on the NFETs directly and a small
* inverter on the PFETs, the top half alone pulled vctrl up for about 0.75 ns at each release
* (doc/failures/pump-preset-release-step.md).
xiprp presetb preset  vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ turn-off edge of the PFET switches: 0.3 pF rises in about 0.1 ns
xiprn presetb preset  vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}   $ turn-on edge, half the PFET W
xinrp presetd presetb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}   $ NFET switches' turn-on, about 70 fF of gates
xinrn presetd presetb vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}   $ weak turn-off, trimmed so the PFETs' larger charge into ua is met from ub (release step within 1.2 mV at every corner)
xpt1  ta presetb vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad={90*0.29} as={90*0.29} pd={2*(90+0.29)} ps={2*(90+0.29)}  $ ~40 ohm on (full V_SG)
xpt2  ua presetb ta   vdda sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad={90*0.29} as={90*0.29} pd={2*(90+0.29)} ps={2*(90+0.29)}  $ ~40 ohm; V_SD ~ 0 when released
xnb1  tb presetd vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}  $ ~40 ohm on; W ratio 4.5:1 balances the drops at tt
xnb2  ub presetd tb   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ ~40 ohm, as xnb1; V_DS ~ 0 when released
xrtop ua vctrl vss sky130_fd_pr__res_high_po_1p41 l=8.4   $ about 2.2 kohm: 325 ohm/sq x (8.4+0.247)/1.409 + 221 ohm heads
xrbot vctrl ub vss sky130_fd_pr__res_high_po_1p41 l=8.4   $ about 2.2 kohm, as xrtop (equal halves set vdd/2)
* park switches (transmission gates, on while preset is low; they carry only leakage)
xkan  ta presetb dmy vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ park switch: carries only leakage, minimum-ish
xkap  ta presetd dmy vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ park switch: carries only leakage, minimum-ish
xkbn  tb presetb dmy vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ park switch: carries only leakage, minimum-ish
xkbp  tb presetd dmy vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ park switch: carries only leakage, minimum-ish

* ---------------- window comparators, thresholds from a ladder 100k : 150k : 110k (5 uA)
* vlo sits above the ring's V-to-I knee: at ss_cold its lvt follower turns on near 0.55 V, and band 3 locked
* 0.8 GHz at 0.49 V with Kvco 128 MHz/V (bw 0.79 MHz) under the former 0.278 vdd threshold (model bench at
* ss_cold, schematic, 2026-12-21; doc/failures/cp-vlo-above-ring-knee.md); vhi stays at 0.722 vdd.
xrl1 vdda vrh vss sky130_fd_pr__res_high_po_0p35 l=100   $ ~100 kohm
xrl2 vrh  vrl vss sky130_fd_pr__res_high_po_0p35 l=150   $ ~150 kohm
xrl3 vrl  vss vss sky130_fd_pr__res_high_po_0p35 l=110   $ ~110 kohm: vrl = 110/360 vdd
* vlo: PFET pair (common mode near 0.5 V), NFET mirror load, NFET gain stage, inverter
xlt   lt  ib   vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 m=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}   $ tail 10 uA
xl1   ld  vrl  lt  vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ input pair, 5 uA a side; L = 0.5 um for matching over minimum
xl2   lx  vctrl lt vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}   $ input pair, same as xl1 for matching
xl3   ld  ld   vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ NFET mirror load, 5 uA; L = 1 um for matching
xl4   lx  ld   vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ NFET mirror load, same as xl3
xl5   ly  lx   vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}      $ lx high (vrl > vctrl) -> ly low
xl6   ly  ib   vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}  $ 5 uA load (half a finger)
xl7   vlo ly   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ output inverter, minimum-ish
xl8   vlo ly   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}   $ output inverter, minimum-ish, half the PFET W
* vhi: NFET pair (common mode near 1.3 V), PFET mirror load, PFET gain stage, inverter
xht   ht  nb   vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}   $ tail 10 uA
xh1   hd  vrh  ht  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ input pair, 5 uA a side; L = 0.5 um for matching over minimum
xh2   hx  vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ input pair, same as xh1 for matching
xh3   hd  hd   vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ PFET mirror load, 5 uA; L = 1 um for matching
xh4   hx  hd   vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ PFET mirror load, same as xh3
xh5   hy  hx   vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}   $ hx low (vctrl > vrh) -> hy high
xh6   hy  nb   vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}  $ 5 uA load
xh7   hyb hy   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ inverter, minimum-ish
xh8   hyb hy   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}   $ inverter, minimum-ish, half the PFET W
xh9   vhi hyb  vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}   $ output inverter, minimum-ish
xh10  vhi hyb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}   $ output inverter, minimum-ish, half the PFET W

* ---------------- estimated wire loads
cw_vctrl vctrl vss 20f   $ estimated wire load: pump output bus across 7 units and the preset gate
cw_dmy   dmy   vss 20f   $ estimated wire load: dummy bus across 7 units
cw_su    su_o  vss 5f    $ estimated wire load: switch-gate line
cw_sud   su_d  vss 5f    $ estimated wire load
cw_sdo   sd_o  vss 5f    $ estimated wire load
cw_sdd   sd_d  vss 5f    $ estimated wire load
.ends pll_cp
