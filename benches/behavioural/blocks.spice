* jampll behavioural blocks: the same subcircuit names and ports as the transistor blocks in circuits/,
* so that a loop deck can take any mix of the two (the swap sequence of `benches/pll.py swaps`).
* They are bench models, never part of the IP: B-sources, ideal R and C, and XSPICE digital gates.
* The ring's frequency line comes from .param values (beh_f0 at beh_v0, slope beh_kv); benches/pll.py
* replaces that line by pwl() of the band's measured curve from the ring bench at the corner, so that
* this file is the settling model of the specification's two-run form.
*
* Logic threshold of every behavioural input: vdd/2.

.param beh_f0=1.2e9 beh_v0=0.9 beh_kv=300e6 beh_n=24
* The behavioural ring also drives its phase (in cycles) onto the global node beh_phase, from which the
* behavioural divider forms div directly: no edge is quantised to a time step, so the settling run can
* take long steps between the detector's pulses. The behavioural divider needs the behavioural ring.
.global beh_phase

* ---- bias: one ideal 10 uA sink per output while en is high
.subckt pll_bias vdda vss en ib_cp ib_ring ib_div ib_pfd
bcp   ib_cp   vss i = 10u*(v(en,vss) > {vdd/2})*(v(ib_cp,vss) > 0.05)
bring ib_ring vss i = 10u*(v(en,vss) > {vdd/2})*(v(ib_ring,vss) > 0.05)
bdiv  ib_div  vss i = 10u*(v(en,vss) > {vdd/2})*(v(ib_div,vss) > 0.05)
bpfd  ib_pfd  vss i = 10u*(v(en,vss) > {vdd/2})*(v(ib_pfd,vss) > 0.05)
.ends pll_bias

* ---- tri-state PFD: two D flops with data tied high, AND of both outputs resets them after 200 ps.
* It has no missed-edge memory: the behavioural loop starts near lock and never passes 2 pi.
.subckt pll_pfd vddd vss ref div rst up upb dn dnb
.model beh_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01})
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model beh_and d_and(rise_delay=200p fall_delay=20p)
.model beh_or d_or(rise_delay=10p fall_delay=10p)
.model beh_one d_pullup
aone one beh_one
ain [ref div rst] [dref ddiv drst] beh_adc
aup one dref NULL clr qup qupb beh_dff
adn one ddiv NULL clr qdn qdnb beh_dff
aand [qup qdn] both beh_and
aor [both drst] clr beh_or
aout [qup qupb qdn qdnb] [up upb dn dnb] beh_dac
.ends pll_pfd

* ---- charge pump: (4 + p0 + 2 p1) x 40 uA each way; hold gives tristate; preset drives vdd/2 through 1 kohm.
* vlo and vhi are ideal window comparators at 0.5 V and vdd - 0.5 V.
.subckt pll_cp vdda vss up upb dn dnb hold preset p0 p1 ib vctrl vlo vhi
bpump vdda vctrl i = 40u*(4 + (v(p0,vss) > {vdd/2}) + 2*(v(p1,vss) > {vdd/2}))
+ * ((v(up,vss) > {vdd/2}) - (v(dn,vss) > {vdd/2})) * (v(hold,vss) < {vdd/2})
bpre vctrl vss i = (v(preset,vss) > {vdd/2}) * (v(vctrl,vss) - {vdd/2}) / 1k
rib vdda ib 60k
blo vlo vss v = {vdd}*(v(vctrl,vss) < 0.5)
bhi vhi vss v = {vdd}*(v(vctrl,vss) > {vdd - 0.5})
.ends pll_cp

* ---- loop filter: ideal R and C with the values that circuits/pll_lf.spice builds at typical.
.subckt pll_lf cp vco vss
* c2-node: n2
c1 cp vss 5.88p
r2 cp n2 3.28k
c2 n2 vss 87.3p
r3 cp vco 16.4k
c3 vco vss 0.49p
.ends pll_lf

* ---- ring: phase integrator ph (in cycles) at f = beh_f0 + beh_kv (vctrl - beh_v0) while en is high;
* ck is a rail-to-rail square of that phase with about 20 ps edges. The band pins are not read: the
* frequency line of the band in use is given by the parameters.
.subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp
bf vss ph i = (v(en,vss) > {vdd/2}) * max({beh_f0} + {beh_kv}*(v(vctrl,vss) - {beh_v0}), 1e6) * 1e-12
cph ph vss 1e-12
.ic v(ph)=0
bphase beh_phase 0 v = v(ph,vss)
bck ck vss v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*v(ph,vss))))
bp1 ph1 vss v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*(v(ph,vss) - 1/6))))
bp2 ph2 vss v = {vdd}*0.5*(1 + tanh(4*sin(2*pi*(v(ph,vss) - 1/3))))
rib vdda ib 60k
.ends pll_ring

* ---- divider: div rises each time the ring's phase passes a multiple of beh_n cycles, with about
* 100 ps edges (tanh of a sine of the divided phase); rstn and the p pins are not read.
.subckt pll_div vddd vss ck p0 p1 rstn div
bdiv div vss v = {vdd}*0.5*(1 + tanh(30*sin(2*pi*v(beh_phase)/{beh_n})))
.ends pll_div

* ---- clock gate: ck AND en, no synchroniser (the behavioural loop never toggles en while running).
.subckt pll_gate vddd vss ck en gck rstn
bg gck vss v = v(ck,vss) * (v(en,vss) > {vdd/2}) * (v(rstn,vss) > {vdd/2})
.ends pll_gate

* ---- buffer: a copy of the input through 200 ohm into whatever load the deck gives.
.subckt pll_buf vddd vss in out
bb nb vss v = v(in,vss)
rb nb out 200
.ends pll_buf
