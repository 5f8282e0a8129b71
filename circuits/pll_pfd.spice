* pll_pfd: tri-state phase-frequency detector with a missed-edge memory (no gain-inversion region)
*
* After J. P. Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", section III.
*
* State, as a saturating count of (ref edges - div edges) in -2..+2:
*   qu  UP flop    clk ref, D = !md   set by a ref edge unless a DN memory is pending
*   qd  DN flop    clk div, D = !mu   set by a div edge unless an UP memory is pending
*   mu  UP memory  clk ref, D = qu    a ref edge that arrives while UP is already on (error past +2 pi)
*   md  DN memory  clk div, D = qd    a div edge that arrives while DN is already on (error past -2 pi)
*   qu & qd -> reset pulse (NAND, INV, NOR, flop clear) clears qu and qd: the normal tri-state PFD.
*   Each div rising edge makes a short pulse that clears mu: with mu set, that div edge is absorbed
*   (qd samples !mu = 0) and only the memory is cleared, so UP stays fully on with no reset glitch.
*   Each ref rising edge clears md in the same way. Beyond +-2 pi the output therefore holds its
*   maximum with the right sign instead of restarting from zero.
*   rst high clears all four flops (asynchronous, through the NOR gates).
*
* Ports: vddd vss ref div rst up upb dn dnb. Inputs full rail; rst active high.
* Outputs: up/upb and dn/dnb, complementary pairs with matched delay: the true output goes through two
* inverters, the complement through an always-on transmission gate and one inverter.
* Each output is sized for the pump's 6 units x 2 switch gates (about 25 fF) plus 5 fF wire.
*
* Devices: kit sky130_fd_sc_hd__dfrtp_1 for the four flops (28 transistors each), kit 1.8 V FETs
* elsewhere. Diffusion 0.29 um each side: ad = as = W*0.29, pd = ps = 2*(W+0.29) (um, um^2).
* Transistor count: 4 x 28 (flops) + 64 (own) = 176.

.subckt pll_pfd vddd vss ref div rst up upb dn dnb

* ---- input buffers: restore the incoming edges and isolate the source from the flops' clock pins
* first inverter small (its gate is the block's input capacitance), second one drives 2 flops + pulse gen
xrb1n rb  ref vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on the ref line
xrb1p rb  ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility, balanced threshold
xri1n ri  rb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 flop clocks + pulse chain (~8 fF)
xri1p ri  rb  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, sharp clock edge
xdb1n db  div vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as ref path (matched delay)
xdb1p db  div vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as ref path
xdi1n di  db  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as ref path
xdi1p di  db  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as ref path
cw_ri ri vss 2f $ estimated wire load: clock net to two flops and the pulse chain
cw_di di vss 2f $ estimated wire load: clock net to two flops and the pulse chain

* ---- the four flops (kit cells)
xfu ri  mdb rsud vss vss vddd vddd qu sky130_fd_sc_hd__dfrtp_1
xfd di  mub rsud vss vss vddd vddd qd sky130_fd_sc_hd__dfrtp_1
xmu ri  qu  rsmu vss vss vddd vddd mu sky130_fd_sc_hd__dfrtp_1
xmd di  qd  rsmd vss vss vddd vddd md sky130_fd_sc_hd__dfrtp_1

* ---- memory complements for the main flops' D inputs
xmubn mub mu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one D pin, not timing critical
xmubp mub mu vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmdbn mdb md vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmdbp mdb md vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ---- reset path of the tri-state PFD: rsud = !( (qu & qd) | rst ), NAND -> INV -> NOR
* The path delay plus the flops' clear time sets the UP/DN overlap (reset pulse) to 150-300 ps;
* the inverter uses L = 0.5 um as the real delay element that sets it.
xn1a nb1 qu vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: 2x to match the single pull-up
xn1b nb  qd nb1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xp1a nb  qu vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp1b nb  qd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xbd1n bd nb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: the reset delay element
xbd1p bd nb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L: the reset delay element
* rsud NOR(bd, rst): drives two RESET_B pins
xn2a rsud bd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls RESET_B low fast: clears both flops
xn2b rsud rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst is static: minimum
xp2a rs1  rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up: 2x
xp2b rsud bd  rs1  vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up: 2x, releases reset
cw_rsud rsud vss 1f $ estimated wire load: reset net to two flops

* ---- clear pulse for mu on each div rising edge: pd = NOR(db, e2), e2 = di delayed by two inverters
* pulse width ~ db fall to e2 rise; e1 long L so that the pulse outlasts the flop's clear time
xe1n e1 di vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: sets pulse width
xe1p e1 di vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L: sets pulse width
xe2n e2 e1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xe2p e2 e1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xpd1n pdv db vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpd2n pdv e2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpd1p pd1 db vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpd2p pdv e2 pd1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
* rsmu = NOR(pdv, rst)
xm1n rsmu pdv vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one RESET_B pin
xm2n rsmu rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst static
xm1p rm1  rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xm2p rsmu pdv rm1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x

* ---- clear pulse for md on each ref rising edge (mirror of the above)
xf1n f1 ri vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: sets pulse width
xf1p f1 ri vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L: sets pulse width
xf2n f2 f1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xf2p f2 f1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xpr1n prf rb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr2n prf f2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr1p pr1 rb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpr2p prf f2 pr1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
* rsmd = NOR(prf, rst)
xk1n rsmd prf vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one RESET_B pin
xk2n rsmd rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst static
xk1p rk1  rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xk2p rsmd prf rk1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x

* ---- output stages, UP side: up = qu through two inverters, upb = !qu through transmission gate + inverter
xua1n ua qu vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pre-driver: fan-out ~5 into the driver
xua1p ua qu vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n
xtun  ut vddd qu vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate: delay equal to the pre-driver
xtup  ut vss  qu vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate
xuon up  ua vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 fF load, ~60 ps edges
xuop up  ua vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n
xubn upb ut vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as up driver
xubp upb ut vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as up driver

* ---- output stages, DN side (same sizes)
xda1n da qd vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pre-driver
xda1p da qd vddd vddd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n
xtdn  dt vddd qd vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate
xtdp  dt vss  qd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate
xdon dn  da vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 fF load
xdop dn  da vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n
xdbn dnb dt vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as dn driver
xdbp dnb dt vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as dn driver
.ends pll_pfd
