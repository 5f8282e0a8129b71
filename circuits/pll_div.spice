* pll_div: feedback divider of jampll, N = 4*P = 16, 20, 24 (P = 4 + p0 + 2*p1).
* ck -> (ck AND rstn) -> TSPC divide-by-2 -> 2/3 cell 1 -> 2/3 cell 2 (Vaucher chain, P = 4..7)
*    -> toggle flip-flop (kit dfrbp) -> div, 50 % duty, period = 4P ck periods.
* Architecture after Carmo et al., "A 3.4-mW 2.4-GHz frequency synthesizer in 0.18 um CMOS"
* (TSPC divide-by-2 + 2/3 cells + toggle flip-flop).
*
* Each 2/3 cell is three TSPC flip-flops clocked on the rising edge of its input c:
*   a+ = NOR(a, b)                a: cell output (to the next cell's clock)
*   b+ = m AND p                  b: swallow state (one extra input period when p = 1)
*   m+ = NOR(a, b) AND mi         m: modulus out, high for one input period per chain cycle
* mi of the last cell is tied high. m of cell 1 clocks the toggle flip-flop.
* Every TSPC flip-flop is 'o+ = x', with x a static complex gate during clock low.
* Hold rule: an output that falls right after an edge (one stage) must not reach, through an
* inverter, the pull-down of a flip-flop on the same clock, or it cuts that flip-flop's stage-2
* evaluation short (seen at ss_hot, doc/failures/div-hold-race.md). So b is stored inverted,
* bb+ = NAND(m, p), and every same-clock input enters as a rising or non-inverted signal.
*
* rstn low: the ck gate holds the divide-by-2 clock low and every cell clock falls low, so each
* TSPC output node floats (clock nfet off, precharged stage-2 node keeps the output pfet off) and
* one reset device sets it without contention: divide-by-2 output high (cell-1 clock low), all
* cell states 0, toggle flip-flop cleared (div low). After rstn rises, the 5th ck rising edge
* makes div rise for every N (cycle model, with rstn released within a ck low phase; a release near a
* rising edge of ck may let that edge through or not); then div rises every N ck periods.
*
* Devices: nfet_01v8_lvt L=0.15 in all TSPC logic (speed; kit bins allow W >= 0.42 um).
* pfet_01v8 (standard Vt) L=0.15 for the pfets: the kit's pfet_01v8_lvt has model bins at
* L < 0.35 um only for W >= 5 um, which would put about 9 fF on each clock gate.
* Junction areas: ad=as=W*0.29 um^2, pd=ps=2*(W+0.29) um.

.subckt pll_div_ffnor2 vdd vss c a b o rst
* TSPC flip-flop, o+ = NOR(a, b) at the rising edge of c; rst high clears o (with c low). 12 transistors.
Xp1a s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 pull-up stack (3 high: a, b, c): 1 um charges x within a half period
Xp1b s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 pull-up stack
Xp2 x c s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 clock pfet: x only charges while c is low
Xn1a x a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down; small, drives only the n2 gate
Xn1b x b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down
Xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of y in clock low; 1 um recharges y within ~60 ps
Xn2 y x m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 evaluate: y falls fast so the output dip at the edge stays small
Xn3 m c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 clock foot, sized with n2
Xp4 o y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-up of o; pfet about 2x weaker per um than the lvt nfet
Xn4 o c k vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 clocked pull-down (2-stack)
Xn5 k y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 pull-down gated by y
Xnr o rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset o to 0 while the clock is held low (no contention: n4, p4 off); minimum size
.ends pll_div_ffnor2

.subckt pll_div_ffnor3 vdd vss c a b e o rst
* TSPC flip-flop, o+ = NOR(a, b, e) at the rising edge of c; rst high clears o (with c low). 14 transistors.
Xp1a s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 pull-up stack (4 high): wider so x charges as fast as in the NOR2 flop
Xp1b s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 pull-up stack
Xp1e s3 e s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 pull-up stack
Xp2 x c s3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 clock pfet
Xn1a x a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down
Xn1b x b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down
Xn1e x e vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down
Xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of y in clock low; 1 um recharges y within ~60 ps
Xn2 y x m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 evaluate: y falls fast so the output dip at the edge stays small
Xn3 m c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 clock foot, sized with n2
Xp4 o y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-up of o; pfet about 2x weaker per um than the lvt nfet
Xn4 o c k vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 clocked pull-down (2-stack)
Xn5 k y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 pull-down gated by y
Xnr o rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset o to 0 while the clock is held low (no contention: n4, p4 off); minimum size
.ends pll_div_ffnor3

.subckt pll_div_ffnand2 vdd vss c a b o rstn
* TSPC flip-flop, o+ = NAND(a, b) at the rising edge of c; rstn low sets o (with c low). 12 transistors.
Xp1a s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 1 pull-up, parallel pair above the clock pfet
Xp1b s1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 1 pull-up, parallel pair
Xp2 x c s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 clock pfet next to x: isolates x from s1 while c is high (no charge sharing onto x)
Xn1a x a s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 1 pull-down, 2-stack: 0.84 um each discharges x in ~50 ps
Xn1b s3 b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 1 pull-down, 2-stack
Xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of y in clock low; 1 um recharges y within ~60 ps
Xn2 y x m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 evaluate: y falls fast so the output dip at the edge stays small
Xn3 m c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 clock foot, sized with n2
Xp4 o y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-up of o; pfet about 2x weaker per um than the lvt nfet
Xn4 o c k vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 clocked pull-down (2-stack)
Xn5 k y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 3 pull-down gated by y
Xpr o rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; set o to 1 while the clock is held low (no contention: n4, p4 off); minimum size
.ends pll_div_ffnand2

.subckt pll_div_inv vdd vss i o wn=0.42 wp=0.84
* static inverter, sizes from the instance
Xn o i vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; nfet, width from instance
Xp o i vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; pfet 2x nfet for equal edges
.ends pll_div_inv

.subckt pll_div_cell vdd vss c mi p a m rst rstn
* 2/3 cell: divides c by 2, or by 3 once per chain cycle when p = 1 and mi was high at the
* start of the output period. a = output (clock of the next cell), m = modulus out. 42 transistors.
Xfa vdd vss c a b a rst pll_div_ffnor2   ; a+ = NOR(a, b)
Xmi vdd vss mi mib pll_div_inv wn=0.42 wp=0.84   ; mi complement (changes once per output period: minimum size)
Xfm vdd vss c a b mib m rst pll_div_ffnor3   ; m+ = NOR(a, b) AND mi
Xfb vdd vss c m p bb rstn pll_div_ffnand2   ; bb+ = NAND(m, p): b+ = m AND p, stored inverted (hold-safe, see header)
Xbi vdd vss bb b pll_div_inv wn=0.42 wp=0.84   ; b = NOT bb (two NOR loads: minimum)
.ends pll_div_cell

.subckt pll_div_cell_last vdd vss c p a m rst rstn
* last 2/3 cell of the chain: mi tied high, so m+ = NOR(a, b). 38 transistors.
Xfa vdd vss c a b a rst pll_div_ffnor2   ; a+ = NOR(a, b)
Xfm vdd vss c a b m rst pll_div_ffnor2   ; m+ = NOR(a, b) (mi = 1)
Xfb vdd vss c m p bb rstn pll_div_ffnand2   ; bb+ = NAND(m, p): b+ = m AND p, stored inverted (hold-safe, see header)
Xbi vdd vss bb b pll_div_inv wn=0.42 wp=0.84   ; b = NOT bb (two NOR loads: minimum)
.ends pll_div_cell_last

.subckt pll_div vddd vss ck p0 p1 rstn div
* ports: vddd, vss supplies; ck rail-to-rail clock from pll_ring; p1 p0 ratio bits (00, 01, 10 give
* N = 16, 20, 24; change only while rstn is low); rstn low resets (div low); div to pll_pfd and the
* controller (15 fF). 136 transistors: 104 own, 32 in the kit flip-flop.
Xrst vddd vss rstn rst pll_div_inv wn=0.42 wp=0.84   ; active-high reset for the nfet reset devices (static)
* ck gate: c0 = ck AND rstn, holds the divide-by-2 clock low in reset
Xga ckb ck gs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; NAND2 nfet on ck: 1.5 um (2-stack) for a ~40 ps fall; with gp about 4 fF on ck
Xgb gs rstn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; NAND2 nfet on rstn, matched to ga (same stack)
Xgp ckb ck vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NAND2 pfet on ck: 1 um, rise ~ fall into ~8 fF
Xgq ckb rstn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; NAND2 pfet on rstn: static, minimum
Xgi vddd vss ckb c0 pll_div_inv wn=1.0 wp=2.0   ; drives the four clock gates of the divide-by-2 (~6 fF)
cw_c0 c0 vss 1f   ; estimated wire load
* TSPC divide-by-2 on c0: q2+ = NOT(q2)
Xd1 s1 q2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 pull-up (data)
Xd2 x2 c0 s1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 clock pfet: x2 must charge in one c0 low phase (185 ps at 2.7 GHz)
Xd3 x2 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stage 1 pull-down: x2 only drives d5
Xd4 y2 c0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge
Xd5 y2 x2 m2s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 evaluate, 2-stack: 1 um for a ~40 ps fall of y2
Xd6 m2s c0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 clock foot
Xd7 q2 y2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 3 pull-up: q2 drives its own stage 1 and the c1 inverter (~6 fF)
Xd8 q2 c0 k2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 clocked pull-down
Xd9 k2 y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-down
Xdr q2 rstn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset q2 high (c1 low) while c0 is held low; minimum
Xc1i vddd vss q2 c1 pll_div_inv wn=1.0 wp=2.0   ; cell-1 clock: 12 clock gates (~14 fF) + wire
cw_c1 c1 vss 2f   ; estimated wire load
Xc1 vddd vss c1 m2 p0 a1 m1 rst rstn pll_div_cell   ; first 2/3 cell (lvt), mi from cell 2
Xa1i vddd vss a1 a1b pll_div_inv wn=0.42 wp=0.84   ; buffer a1 -> c2 (a1 itself must stay lightly loaded)
Xa1j vddd vss a1b c2 pll_div_inv wn=0.84 wp=1.68   ; cell-2 clock driver (12 clock gates)
cw_c2 c2 vss 2f   ; estimated wire load
Xc2 vddd vss c2 p1 a2 m2 rst rstn pll_div_cell_last   ; second 2/3 cell, mi = 1
* toggle flip-flop: kit flip-flop with asynchronous clear, clocked by m1 (one rise per chain cycle)
* static, so div holds through the long low phase of m1 at 0.3 GHz and 125 C
Xt m1 qn rstn vss vss vddd vddd div qn sky130_fd_sc_hd__dfrbp_1   ; CLK D RESET_B VGND VNB VPB VPWR Q Q_N
cw_m1 m1 vss 1f   ; estimated wire load
.ends pll_div
