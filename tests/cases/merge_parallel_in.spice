* A Magic-style flat netlist typed in for tests/test_merge_parallel.py: four fingers of one
* PFET group (drain and source swapped on alternate fingers, outer fingers with larger junctions), two
* units of another group on other nets, two MIM units in parallel, a series pair of resistors and wiring.
.subckt blk vdda vss a b
X0 d1 g s1 vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=2
X1 s1 g d1 vdda sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X2 d1 g s1 vdda sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X3 s1 g d1 vdda
+ sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=2
X4 d2 g s2 vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X5 d2 g s2 vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X6 d1 g s1 vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=4 l=2
X7 a vss sky130_fd_pr__cap_mim_m3_1 l=28.6 w=28.6
X8 a vss sky130_fd_pr__cap_mim_m3_1 l=28.6 w=28.6
X9 a r vss sky130_fd_pr__res_high_po_0p35 l=20
X10 r b vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 a vss 6.2306e-16
Cw1 d1 s1 1.5e-16
.ends blk
