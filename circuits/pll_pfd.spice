* pll_pfd: tri-state phase-frequency detector with a missed-edge memory (no gain-inversion region)
*
* After J. P. Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", section III.
*
* State, as a saturating count of (ref edges - div edges) in -2..+2:
*   qu  UP flop    clk ref   set by a ref edge unless the DN memory md holds it cleared
*   qd  DN flop    clk div   set by a div edge unless the UP memory mu holds it cleared
*   mu  UP memory  clk ref   set by a ref edge that arrives while UP is already on (error past +2 pi);
*                            held cleared while qu = 0, cleared by a short pulse on each div rising edge
*   md  DN memory  clk div   mirror of mu
*   With mu set, a div edge finds qd held cleared and only clears mu (the edge is absorbed), so UP stays
*   fully on with no reset glitch; beyond +-2 pi the output holds its maximum with the right sign.
*   qu & qd set -> reset c clears both: the tri-state PFD. rst high clears qu and qd; with qu = qd = 0
*   the memories are held cleared too.
*
* Each flop is a true-single-phase edge-triggered stage with data tied high (8 to 10 transistors):
*   x  (armed node)  precharged high while clk is low, through a series pFET for each clear input;
*                    pulled low by any clear input (one nFET each). Once cleared while clk is high it
*                    stays low until clk falls, so a clear released inside the high phase absorbs that edge.
*   y  (= !Q)        low when clk rises with x high (nFET stack clk, x); pulled high by a pFET on x low.
* A memory held cleared while its clk rises, and released inside the high phase, therefore ignores that
* edge: this is how each memory samples the "old" UP/DN and how each main flop samples "!memory".
*
* Reset: cb is a C-element on ua = qu and da = qd (the first inverters after yu, yd), c = !cb clears
* both main flops. cb falls only when both flops are set, and rises only when ua and da are both low
* again, i.e. when both y nodes are high and both flops are cleared (x low, y high). The release is
* derived from the cleared state of both flops, so the clear lasts long enough at every corner by
* construction (no minimum-pulse-width race, unlike a NOR/AOI that releases on the first Q to fall).
* The UP/DN overlap (the reset pulse) is y fall + ua rise + cb fall + c rise + x fall + y rise, plus the
* output stages' rise/fall difference: about 7 gate delays of real transistors, no added delay line.
* cb's series nFET pair at L = 0.18 um is the trim: an nFET stack's delay grows when hot, while the
* flop's y rise and the pFET-driven edges grow when cold at ss and 1.71 V; the two keep the overlap's
* temperature swing small. Bench pfd, reset_ps: tt 208.5, ss_cold 254.5, ss_hot 281.5, ff_cold 164,
* ff_hot 188 (docs/failures/pfd-ss-cold-clear-release.md).
* Memory clear (scratch transient, div edge while ref is low): the pv pulse is 332 ps wide at ss_cold and
* 194 ps at ff_hot; y of mu crosses 0.8 V 222 ps and 140 ps before it ends (49 and 58 ps with L = 0.8).
*
* Dynamic nodes: x and y of each flop are held by charge for at most one clock phase, then driven
* again. cb floats high for as long as only one flop is set (us when saturated); it stays at 1.87 V or more over 2 us at
* ff_hot with div stopped (scratch transient): its pFET side leaks more than its nFET pair. y floating low
* creeps up to 0.26 V over a 10 ns low phase at ff_hot (same run), far from the 0.9 V threshold
* of the next inverter. With a reference that stops, the flops lose their state after several us; the
* pump is held at tristate within one reference period of a stop (architecture), so this is harmless.
*
* Ports: vddd vss ref div rst up upb dn dnb. Inputs full rail; rst active high.
* Outputs: up/upb and dn/dnb, complementary pairs with matched delay: after ua = !yu (= qu), the true
* output goes through two inverters, the complement through an always-on transmission gate and one
* inverter. Each output drives the pump's 6 units x 2 switch gates (about 25 fF) plus 5 fF of wire.
*
* Devices: kit 1.8 V FETs only. Diffusion 0.29 um each side: ad = as = W*0.29, pd = ps = 2*(W+0.29)
* (um, um^2). Transistor count: 8 input buffers + 2 x 10 main flops + 2 x 10 memories (with their
* output inverter) + 6 reset C-element and driver + 2 x 6 edge pulses + 2 x 10 outputs = 86.

.subckt pll_pfd vddd vss ref div rst up upb dn dnb

* ---- input buffers: restore the incoming edges and isolate the source from the flops' clock pins
xrb1n rb  ref vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on the ref line
xrb1p rb  ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility, balanced threshold
xri1n ri  rb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 flop clocks (~4 fF + wire)
xri1p ri  rb  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, sharp clock edge
xdb1n db  div vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as ref path (matched delay)
xdb1p db  div vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as ref path
xdi1n di  db  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as ref path
xdi1p di  db  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as ref path
cw_ri ri vss 2f $ estimated wire load: clock net to two flops
cw_di di vss 2f $ estimated wire load: clock net to two flops

* ---- UP flop qu: clk ri, cleared by c, md or rst
xqu1p xu1 ri  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge: has a whole low phase, minimum
xqu2p xu2 c   xu1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge while cleared (no contention)
xqu3p xu3 md  xu2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, as above
xqu4p xu  rst xu3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, as above
xqu1n xu  c   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clear by reset: fast, x is empty long before c releases
xqu2n xu  md  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold cleared by the DN memory: static, minimum
xqu3n xu  rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst is static: minimum
xqu5p yu  xu  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ y rise on clear: 4x min, part of the overlap; drives ~6 fF (ua inverter, mu clear)
xqu4n yu  ri  su   vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ set on clk edge: 2-stack, 3x min for a sharp y fall
xqu5n su  xu  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-stack, as above
cw_yu yu vss 1f $ estimated wire load: y to outputs, C-element and memory

* ---- DN flop qd: clk di, cleared by c, mu or rst (same sizes as qu)
xqd1p xd1 di  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xqd2p xd2 c   xd1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xqd3p xd3 mu  xd2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xqd4p xd  rst xd3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xqd1n xd  c   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clear by reset: fast
xqd2n xd  mu  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold cleared by the UP memory
xqd3n xd  rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst static
xqd5p yd  xd  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ y rise on clear
xqd4n yd  di  sd   vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ set on clk edge, 2-stack
xqd5n sd  xd  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-stack
cw_yd yd vss 1f $ estimated wire load

* ---- reset: cb = C-element(ua, da), c = !cb (see the header): falls when both flops are set, and
* rises only when both are cleared again.
xc1n cb  ua  kc2  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.18: trims the overlap to ~208 ps at tt, hot-slow against the cold-slow rest
xc2n kc2 da  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xc1p kc1 ua  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release once both flops are clear: prompt
xc2p cb  da  kc1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xc3n c   cb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clear of two flops (~5 fF)
xc3p c   cb  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n, fast rise
cw_c c vss 1f $ estimated wire load: reset net to two flops

* ---- edge pulses: pv high for a few gate delays after each div rising edge (clears mu),
* pr after each ref rising edge (clears md). pv = NOR(db, ev), ev = db inverted through a slow inverter.
xev1n ev  db  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falls fast on div fall (pulse has ended by then)
xev1p ev  db  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1.2, slow rise: pulse 194-332 ps, clears the memory with >= 140 ps to spare
xpv1n pv  db  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpv2n pv  ev  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpv1p kv1 db  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpv2p pv  ev  kv1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xer1n er  rb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of ev
xer1p er  rb  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1.2: pulse width, as ev
xpr1n pr  rb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr2n pr  er  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr1p kr1 rb  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpr2p pr  er  kr1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x

* ---- UP memory mu: clk ri, held cleared by yu (qu = 0), cleared by pv
xmu1p xm1 ri  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xmu2p xm2 yu  xm1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge while cleared
xmu3p xmu pv  xm2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, as above
xmu1n xmu yu  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held cleared while qu = 0
xmu2n xmu pv  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cleared by the div edge pulse
xmu4p ymu xmu vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ y rise on clear: one inverter load
xmu3n ymu ri  smu  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set on clk edge, 2-stack
xmu4n smu xmu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2-stack
xmu5n mu  ymu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mu for qd's clear: two gates, minimum
xmu5p mu  ymu vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* ---- DN memory md: clk di, held cleared by yd (qd = 0), cleared by pr (same sizes as mu)
xmd1p xn1 di  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xmd2p xn2 yd  xn1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xmd3p xmd pr  xn2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xmd1n xmd yd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held cleared while qd = 0
xmd2n xmd pr  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cleared by the ref edge pulse
xmd4p ymd xmd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ y rise on clear
xmd3n ymd di  smd  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set on clk edge, 2-stack
xmd4n smd xmd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2-stack
xmd5n md  ymd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ md for qu's clear, minimum
xmd5p md  ymd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* ---- output stages: a = !y (= Q), then the true output through two inverters and the complement
* through an always-on transmission gate and one inverter (matched delay)
xuu1n ua yu vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qu = !yu: light load on the flop's y node
xuu1p ua yu vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n; drives ~10 fF (next inverter, pass gate, C-element)
xuu2n upd ua vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver: fan-out ~2 into the driver
xuu2p upd ua vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xtun  ut vddd ua vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate: delay equal to the pre-driver
xtup  ut vss  ua vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate
xou1n up  upd vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF load: wide so that the output's rise/fall difference moves little with corner
xou1p up  upd vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
xou2n upb ut vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the up driver
xou2p upb ut vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the up driver

* ---- output stages, DN side (same sizes)
xud1n da yd vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qd = !yd: light load on the flop's y node
xud1p da yd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n; drives ~10 fF (next inverter, pass gate, C-element)
xud2n dnd da vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver: fan-out ~2 into the driver
xud2p dnd da vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xtdn  dt vddd da vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate: delay equal to the pre-driver
xtdp  dt vss  da vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate
xod1n dn  dnd vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF load: wide so that the output's rise/fall difference moves little with corner
xod1p dn  dnd vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
xod2n dnb dt vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the dn driver
xod2p dnb dt vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dn driver
.ends pll_pfd
