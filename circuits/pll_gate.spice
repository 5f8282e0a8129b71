* pll_gate: synchronised latch-based clock gate with asynchronous clear (jampll_core)
*
* Ports: vddd vss ck en gck rstn
*   ck    rail-to-rail clock from pll_ring (up to ~1.9 GHz); one inverter, 0.75 + 1.8 um of gate at
*         L = 0.15 um, about 3 fF (estimate from the widths; budget 5 fF)
*   en    asynchronous gate enable (ref domain), active high
*   gck   gated clock, ck AND (en synchronised), to pll_buf (input ~4 fF)
*   rstn  active low, asynchronous: clears both synchroniser flops at once, and the gate latch in ck's low
*         phase (a gck pulse under way ends whole; a stopped ring rests with ck low, so the clear is prompt)
*
* Structure: transmission-gate latches, each with a clocked tristate keeper (no fight on write).
*   L1 (transparent ck high) + L2 (transparent ck low) = flop F1, samples en on ck's falling edge
*   L3 (transparent ck high) + L4 (transparent ck low) = flop F2, samples F1 on ck's falling edge
*   L5 (transparent ck low, holds while ck high)        = the clock-gate latch
*   gck = NOT NAND(ckd, le), ckd = ck through two inverters, the same clock that opens and closes L5
* Clear: L1 clears through a NOR in its output (wins over any level on en); L2..L5 clear by one device
* that forces the storage node, which never fights because each latch's input is itself cleared; L5's
* device is in series with one on ckd, so the gate latch clears only while ck is low (the ring's stop ends
* ck's last pulse whole, and this keeps the clear from cutting it: doc/failures/gate-ring-stop-runt.md).
* Storage nodes (for a bench .ic or probe): m1 s1 m2 s2 l ; latch outputs q1a q1 q2a q2 le.
* Enabled state: m1=0 s1=1 m2=0 s2=1 l=0 (le=1). Cleared state: m1=1 s1=0 m2=1 s2=0 l=1 (le=0).
* Critical path (low phase): ckb rise / ckd fall -> L4 -> L5 -> le, must settle before ckd rises.
* Device sizes: W/L in um; junctions ad=as=W*0.29 um^2, pd=ps=2*(W+0.29) um.  61 transistors.

.subckt pll_gate vddd vss ck en gck rstn
* ---- clock phases: ckb = NOT ck, ckd = ck buffered (ckd also gates the output, so latch and gate share one clock)
XNA ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ with PA: ck load about 3 fF (budget 5 fF)
XPA ckb ck vddd vddd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ p/n 2.4: equal rise and fall delay (duty)
XNB ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the NAND and 10 clock gates (~9 fF)
XPB ckd ckb vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ p/n 2
cw_ckb ckb vss 2f $ estimated wire load, clock net to five latches
cw_ckd ckd vss 2f $ estimated wire load, clock net to five latches and the NAND
* ---- static controls: rst = NOT rstn ; enb = NOT en
XNR rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static control
XPR rst rstn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four clear gates
XNI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: en is asynchronous and slow
XPI enb en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p/n 2
* ==== L1: F1 master, transparent while ck high; node m1 = NOT en; q1a = en; NOR clear (wins over any en)
XT1N enb ckd m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XT1P enb ckb m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XG1NA q1a m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR(node,rst) pull-down
XG1NB q1a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pull-down, static
XG1PB g1x rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series pair, 2x
XG1PA q1a m1 g1x vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series pair, data nearest output
XK1P1 k1p q1a vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XK1P2 m1 ckd k1p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK1N2 m1 ckb k1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK1N1 k1n q1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
* ==== L2: F1 slave, transparent while ck low; node s1 = en; q1 = NOT en; clear s1 to 0
XT2N q1a ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XT2P q1a ckd s1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XG2N q1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, minimum
XG2P q1 s1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, p/n 2
XK2P1 k2p q1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XK2P2 s1 ckb k2p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK2N2 s1 ckd k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK2N1 k2n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XC2 s1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear: node to 0, beats 2-series keeper
* ==== L3: F2 master, transparent while ck high; node m2 = NOT en; q2a = en; clear m2 to 1
XT3N q1 ckd m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XT3P q1 ckb m2 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG, minimum: a full phase to settle
XG3N q2a m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, minimum
XG3P q2a m2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, p/n 2
XK3P1 k3p q2a vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XK3P2 m2 ckd k3p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK3N2 m2 ckb k3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK3N1 k3n q2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XC3 m2 rstn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear: node to 1, beats 2-series keeper
* ==== L4: F2 slave, transparent while ck low; node s2 = en; q2 = NOT en; clear s2 to 0 (critical path)
XT4N q2a ckb s2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ TG, wider: critical low-phase path
XT4P q2a ckd s2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ TG, wider: critical low-phase path
XG4N q2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, critical path
XG4P q2 s2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output inverter, p/n 2
XK4P1 k4p q2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XK4P2 s2 ckb k4p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK4N2 s2 ckd k4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK4N1 k4n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XC4 s2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear: node to 0, beats 2-series keeper
* ==== L5: gate latch, transparent while ck low, holds while ck high; node l = NOT en; le = en; clear l to 1 (critical)
XT5N q2 ckb l vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ TG, wider: critical low-phase path
XT5P q2 ckd l vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ TG, wider: critical low-phase path
XG5N le l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, critical path
XG5P le l vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output inverter, p/n 2
XK5P1 k5p le vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XK5P2 l ckb k5p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK5N2 l ckd k5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while latch holds
XK5N1 k5n le vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XC5A c5x ckd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the gate latch's clear acts only while ck is low: it never cuts a gck pulse under way
XC5 l rstn c5x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear: node to 1 (ck low: the keeper is off, and the TG brings the cleared q2 as well)
* ---- gating: gckb = NAND(ckd, le), gck = NOT gckb; ckd nearest the output (late input)
XNG1 gckb ckd g6x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair 1.0, sized with PG1 for duty
XNG2 g6x le vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XPG1 gckb ckd vddd vddd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sized for equal rise and fall delay (duty)
XPG2 gckb le vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds gckb high while disabled
XNO gck gckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives pll_buf input ~4 fF + wire
XPO gck gckb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ p/n 2
cw_gck gck vss 1f $ estimated wire load, gate to buffer
.ends pll_gate
