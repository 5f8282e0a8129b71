* pll_buf: output clock buffer, four tapered inverters (taper ~2.3 per stage) into the 100 fF lane
*
* Ports: vddd vss in out
*   in   gated clock from pll_gate (input ~4 fF)
*   out  clock into the 100 fF lane load (non-inverting: four stages)
* An even number of stages lets each stage's rise/fall skew be undone by the next, which keeps
* the duty near 50 %.  W/L in um; junctions ad=as=W*0.29 um^2, pd=ps=2*(W+0.29) um.  8 transistors.

.subckt pll_buf vddd vss in out
XN1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ input load ~4 fF (budget 5 fF)
XP1 b1 in vddd vddd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ p/n 2: balanced delay
XN2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ taper 2.4
XP2 b2 b1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ p/n 2
XN3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 2.3
XP3 b3 b2 vddd vddd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p/n 2
XN4 out b3 vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 100 fF lane in <=100 ps 20-80 % at ss
XP4 out b3 vddd vddd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ p/n 2
cw_b3 b3 vss 2f $ estimated wire load, wide last-stage gate
.ends pll_buf
