* Band filter gate cases for benches/chain.py band_gate_net (tests/test_chain.py)
* flat, as an extraction writes it: the switch's ends swapped, a continuation line, wiring caps
.subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp
X0 net_7 byp
+ ib vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vtop net_7 ska vdda sky130_fd_pr__pfet_01v8 w=6 l=2 m=18
X2 ck byp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ gate on byp, no end on ib: not the switch
C0 byp net_7 3f
.ends
* no switch at all
.subckt ring_without vdda vss ib byp
X0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2
.ends
* two switches
.subckt ring_twice vdda vss ib byp
X0 ib byp ga vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 gb byp ib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
