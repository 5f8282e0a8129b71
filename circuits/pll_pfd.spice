* pll_pfd: tri-state phase-frequency detector with a missed-edge memory (no gain-inversion region)
*
* After J. P. Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS", section III: linear
* over +-2 pi, and beyond it UP (or DN) held fully on with the right sign, never inverting.
*
* State, as a saturating count of (ref edges - div edges) in -2..+2, count = qu + mu - qd - md:
*   qu  UP flop    clk ref   set by a ref edge unless md holds it cleared (then the edge only consumes md)
*   qd  DN flop    clk div   mirror (held cleared by mu)
*   mu  UP memory  clk ref   one pending ref edge: set by a ref edge that qu cannot take, either because
*                            qu is already set (error past +2 pi) or because qu's x is still cleared by
*                            the reset (a ref edge that lands inside the reset, just after a div edge);
*                            consumed by the next div edge that qd does not take
*   md  DN memory  clk div   mirror of mu
*   UP = qu | mu, DN = qd | md. qu & qd set -> reset c clears both (the tri-state PFD). rst clears all
*   four.
* Why the memory also takes the edge that lands in the reset: a ref edge that arrives while the reset
* from the previous div edge still clears qu would otherwise be lost, and the next div edge would fire DN
* alone: wrong-sign charge just below +2 pi (the first cut's failure, doc/failures/pfd-blind-reset-
* wrong-sign.md). Here mu takes that edge, so UP stays on and the count stays right.
*
* Near +-2 pi (bench pfd, static sweep in 20 ps steps, five corners, schematic, 2026-12-23): within about
* 1 ns of +-2 pi a late edge may be taken by the memory (one count more), so the settled net lies between
* the linear value minus one reset width and the held maximum: at most 0.31 ns below the linear value
* (ss_hot) short of 2 pi, at least 19.69 ns of 20 ns past it, never of the wrong sign.
*
* Main flops (qu, qd): a true-single-phase edge-triggered stage with data tied high:
*   x  (armed node)  precharged high while clk is low, through a series pFET for each clear input;
*                    pulled low by any clear input (one nFET each). Once cleared while clk is high it
*                    stays low until clk falls, so a clear released inside the high phase absorbs that edge.
*   y  (= !Q)        low when clk rises with x high (nFET stack clk, x); pulled high by a pFET on x low.
* Memories (mu; md is its mirror): the same x / y stage, with
*   hold     x held low while mu is clear AND qu is clear AND (qu's x is high, i.e. qu is armed and takes
*            the edge itself, OR md is set, i.e. the edge only consumes md). Otherwise x precharges while
*            ref is low (the precharge branches are the complement of the hold, so there is no contention)
*            and the next ref edge sets mu.
*   consume  x pulled low by pv & mu & fd: pv is a pulse that starts 7 gate delays after the div edge, fd
*            is high only if qd has not been set since div last fell. A div edge is therefore taken once:
*            by qd (which then resets qu, or sets md's condition), or by consuming mu, never both, even
*            when a ref edge sets mu just before the div edge (a race that would otherwise take two counts
*            and drop the output to the small apparent phase just past 2 pi).
*
* Reset: cb is a C-element on ua = qu and da = qd (the first inverters after yu, yd), c = !cb clears
* both main flops. cb falls only when both flops are set, and rises only when ua and da are both low
* again, i.e. when both y nodes are high and both flops are cleared (x low, y high). The release is
* derived from the cleared state of both flops, so the clear lasts long enough at every corner by
* construction (no minimum-pulse-width race, unlike a NOR/AOI that releases on the first Q to fall).
* The UP/DN overlap (the reset pulse) is y fall + ua rise + cb fall + c rise + x fall + y rise, plus the
* output stages' rise/fall difference, plus a delay of two long-channel inverters (L = 0.4 um) between cb
* and c's driver: about 9 gate delays, 330 to 580 ps over the corners. The pump needs that long. As a pulse
* starts, its UP units' common source node rises about 110 mV while the steering pair changes over, and
* empties into vctrl over some 200 ps, so a pulse's charge grows faster than its width until it has. With
* the first cut's 160 to 275 ps overlap, the charge per ps of phase at lock was the pump's current at the
* end of that half-emptied pulse, 1.4 to 1.8 times its setting (doc/failures/pfd-pump-gain-near-lock.md).
* Now it is the pump's current. The delay lengthens both the clear and its release, so an edge that lands
* in the longer reset is taken by its memory, as before. cb's series nFET pair (L = 0.25 um, an nFET
* stack: slower when hot) and c's pull-up pFET (W = 0.84 um: slower when cold at ss and 1.71 V)
* keep the hot/cold swing of the gate chain small. Figures per corner: bench pfd, reset_ps.
*
* Dynamic nodes: x and y of each flop, and the free flags fd, fu, are held by charge for at most one clock
* phase, then driven again. cb floats high for as long as only one main flop is set (for the whole of a
* saturated stretch): the bench's saturated runs (0.86 us at +-0.5 %) show no false reset at any corner.
* With a reference that stops, the flops lose their state after several us; the pump is held at tristate
* within one reference period of a stop (architecture), so this is harmless.
*
* Ports: vddd vss ref div rst up upb dn dnb. Inputs full rail; rst active high.
* Outputs: up/upb and dn/dnb, complementary pairs with matched delay: after uo = NAND(yu, ymu) (= qu | mu),
* the true output goes through two inverters, the complement through an always-on transmission gate and
* one inverter. Each output drives one input gate of pll_cp's switch drive (a NAND2 or NOR2 input, 6 to
* 8 fF) plus about 5 fF of wire.
*
* Devices: kit 1.8 V FETs only. Diffusion 0.29 um each side: ad = as = W*0.29, pd = ps = 2*(W+0.29)
* (um, um^2). Transistor count: 8 input buffers + 2 x 10 main flops + 2 x 20 memories (with their output
* inverter) + 10 reset C-element, delay and driver + 2 x 16 consume pulses + 2 x 3 free flags + 2 x 14
* outputs = 144.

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

* ---- UP flop qu: clk ri, cleared by c, md or rst (md set: a ref edge only consumes md)
xqu1p xu1 ri  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge: has a whole low phase, minimum
xqu2p xu2 c   xu1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge while cleared (no contention)
xqu3p xu3 md  xu2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, as above
xqu4p xu  rst xu3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, as above
xqu1n xu  c   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clear by reset: fast, x is empty long before c releases
xqu2n xu  md  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold cleared by the DN memory: static, minimum
xqu3n xu  rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst is static: minimum
xqu5p yu  xu  vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ y rise on clear: 4x min, part of the overlap; drives ~10 fF (ua inverter, uo NAND, mu's hold and precharge)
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

* ---- reset: cb = C-element(ua, da), c = !cb after two delay inverters (see the header): c rises when
* both flops are set, and falls only after both are cleared again.
xc1n cb  ua  kc2  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.25: an nFET stack, slower when hot; with xc3p sets the reset width (header)
xc2n kc2 da  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xc1p kc1 ua  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release once both flops are clear: prompt
xc2p cb  da  kc1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xc4n cd1 cb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset delay: L = 0.4 sets the added overlap (about 100 ps an inverter at tt)
xc4p cd1 cb  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, equal rise and fall
xc5n cd2 cd1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset delay, as xc4n
xc5p cd2 cd1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xc3n c   cd2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clear of two flops (~5 fF)
xc3p c   cd2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ c rise starts the clear: W = 0.84 (1x n) so that it is slower when cold at ss, against xc1n's hot
cw_c c vss 1f $ estimated wire load: reset net to two flops

* ---- consume pulses: pv high for a few gate delays, starting 6 gate delays after each di rising edge
* (consumes mu), pr the same after each ri rising edge (consumes md). The 5-inverter chain from di puts the
* start after the main flop's decision (qd's y fall, da rise, fd fall: 3 gate delays) so that one edge is
* taken once: by qd, or by consuming mu, never both. pv = NOR(dv5, ev), ev = dv5 inverted through a slow
* inverter (the pulse width; the consume itself is self-timed: it ends when mu falls).

xdv1n dv1 di vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdv1p dv1 di vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdv2n dv2 dv1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdv2p dv2 dv1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdv3n dv3 dv2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdv3p dv3 dv2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdv4n dv4 dv3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdv4p dv4 dv3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdv5n dv5 dv4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdv5p dv5 dv4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xev1n ev  dv5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falls fast on the clock's fall (the pulse has ended by then)
xev1p ev  dv5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1.2, slow rise: sets the pulse width
xpv1n pv  dv5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpv2n pv  ev vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpv1p kv1 dv5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpv2p pv  ev kv1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xdr1n dr1 ri vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdr1p dr1 ri vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdr2n dr2 dr1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdr2p dr2 dr1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdr3n dr3 dr2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdr3p dr3 dr2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdr4n dr4 dr3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdr4p dr4 dr3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xdr5n dr5 dr4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain: minimum inverters
xdr5p dr5 dr4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xer1n er  dr5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falls fast on the clock's fall (the pulse has ended by then)
xer1p er  dr5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1.2, slow rise: sets the pulse width
xpr1n pr  dr5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr2n pr  er vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xpr1p kr1 dr5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x
xpr2p pr  er kr1  vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up 2x

* ---- free flags: fd high while qd has not been set since div last fell (precharged while div is low and
* qd clear, pulled low once qd is set, held by charge through div's high phase, so the reset that follows
* does not raise it again). It is the third input of mu's consume stack: a div edge that qd took (even one
* that qd took in a race with a just-set mu) does not also consume mu. fu is the mirror for md.
xfd1p fd1 di vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while the clock is low ...
xfd2p fd da fd1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the main flop clear (no contention)
xfd1n fd da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulled low once the main flop is set
xfu1p fu1 ri vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while the clock is low ...
xfu2p fu ua fu1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the main flop clear (no contention)
xfu1n fu ua vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulled low once the main flop is set

* ---- UP memory mu: one pending ref edge (see the header). Set by a ref edge that qu cannot take: while
* qu is set, or while qu's x is still cleared by the reset (the edge that lands in the reset). Held clear
* while qu is clear and armed (the edge is qu's) or while md is set (the edge only consumes md); the hold
* does not act on a set mu. Consumed by pv only if set and only if qd did not take that div edge
* (pv & mu & fd). UP = qu | mu.

xmu1p xmu1 ri  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while clk is low: minimum, it has the low phase
xmu2p xmu2 rst xmu1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge while rst clears (no contention)
xmu3p xmu3 pv xmu2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge during the consume pulse
xmu4p xmu yu xmu3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: the main flop is set
xmu5p xmu ymu xmu3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: this memory is set (keeps x high)
xmu6p xmu4 xu xmu3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: main flop's x cleared (not armed) ...
xmu7p xmu md xmu4  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the other memory clear
xmu1n xmu rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst: static clear, minimum
xmu2n xmu pv xmu5  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ consume: pulse and ...
xmu3n xmu5 mu xmua  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ... only if set ...
xmu13n xmua fd vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ... and only if the other main flop did not take this edge; 3-stack 1.5x min
xmu4n xmu ymu xmu6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold: only while this memory is clear ...
xmu5n xmu6 yu xmu7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the main flop is clear ...
xmu6n xmu7 xu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and armed (its x high) ...
xmu7n xmu7 md vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... or the other memory is set (edge only consumes it)
xmu8p ymu xmu vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ y rise on clear: a few gate loads
xmu8n ymu ri xmu8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set on clk edge: 2-stack, minimum (one memory, light load)
xmu9n xmu8 xmu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2-stack
xmu11n mu ymu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mu = !ymu: drives 5 gates (~4 fF), minimum
xmu11p mu ymu vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
cw_ymu ymu vss 1f $ estimated wire load

* ---- DN memory md: mirror of mu (clk di, consumed by pr, held clear while qd is clear and armed or
* while mu is set). DN = qd | md.

xmd1p xmd1 di  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while clk is low: minimum, it has the low phase
xmd2p xmd2 rst xmd1  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge while rst clears (no contention)
xmd3p xmd3 pr xmd2  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series: no precharge during the consume pulse
xmd4p xmd yd xmd3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: the main flop is set
xmd5p xmd ymd xmd3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: this memory is set (keeps x high)
xmd6p xmd4 xd xmd3  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge branch: main flop's x cleared (not armed) ...
xmd7p xmd mu xmd4  vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the other memory clear
xmd1n xmd rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst: static clear, minimum
xmd2n xmd pr xmd5  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ consume: pulse and ...
xmd3n xmd5 md xmda  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ... only if set ...
xmd13n xmda fu vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ... and only if the other main flop did not take this edge; 3-stack 1.5x min
xmd4n xmd ymd xmd6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold: only while this memory is clear ...
xmd5n xmd6 yd xmd7  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the main flop is clear ...
xmd6n xmd7 xd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and armed (its x high) ...
xmd7n xmd7 mu vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... or the other memory is set (edge only consumes it)
xmd8p ymd xmd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ y rise on clear: a few gate loads
xmd8n ymd di xmd8  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set on clk edge: 2-stack, minimum (one memory, light load)
xmd9n xmd8 xmd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2-stack
xmd11n md ymd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ md = !ymd: drives 5 gates (~4 fF), minimum
xmd11p md ymd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
cw_ymd ymd vss 1f $ estimated wire load

* ---- output stages: ua = !yu (= qu) for the C-element and md's free flag; uo = NAND(yu, ymu) = qu | mu,
* then the true output through two inverters and the complement through an always-on transmission gate
* and one inverter (matched delay)
xuu1n ua yu vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qu = !yu: light load on the flop's y node
xuu1p ua yu vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n; drives the C-element and fu (~4 fF)
xuo1n uo yu kuo vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ uo = NAND(yu, ymu) = qu | mu: series pair 2x the inverter's n
xuo2n kuo ymu vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xuo1p uo yu vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up, as the inverter's p
xuo2p uo ymu vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
xuu2n upd uo vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver: fan-out ~2 into the driver
xuu2p upd uo vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xtun  ut vddd uo vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate: delay equal to the pre-driver
xtup  ut vss  uo vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate
xou1n up  upd vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump input gate and wire (~15 fF): wide so that the rise/fall difference moves little with corner
xou1p up  upd vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
xou2n upb ut vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the up driver
xou2p upb ut vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the up driver

* ---- output stages, DN side (same sizes)
xud1n da yd vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qd = !yd: light load on the flop's y node
xud1p da yd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n; drives the C-element and fd (~4 fF)
xdo1n do yd kdo vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ do = NAND(yd, ymd) = qd | md: as uo
xdo2n kdo ymd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xdo1p do yd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
xdo2p do ymd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
xud2n dnd do vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver: fan-out ~2 into the driver
xud2p dnd do vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xtdn  dt vddd do vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate: delay equal to the pre-driver
xtdp  dt vss  do vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate
xod1n dn  dnd vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump input gate and wire (~15 fF): wide so that the rise/fall difference moves little with corner
xod1p dn  dnd vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
xod2n dnb dt vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the dn driver
xod2p dnb dt vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dn driver
.ends pll_pfd
