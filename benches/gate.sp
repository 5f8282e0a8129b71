gate: the clock chain from the ring itself: pll_bias -> pll_ring -> pll_gate -> pll_buf into 100 fF
* Run by benches/gate.py (command bench `gate`), which includes the corner's models and the cells
* above this body and writes stim.spice beside it: the band bits and control voltage that give the
* ring's 1.2 GHz lock point at this corner, the controller's edges for this run (ring_en, the gate's
* rstn, gate_en), the stop time and the largest step (50 a cycle of the ring). The deck only writes
* its waveforms (gate.raw); benches/gate.py and benches/chain_measure.py form every figure.
*
* Wiring as in jampll_core: pll_bias feeds the ring's ib; the ring's ck drives the gate and the
* divider (its real load, running at N = 24); the gate drives the buffer; the buffer drives the 100 fF
* lane. vctrl reaches the ring through the loop filter itself (pll_lf: R3 and C3, with C1 and C2 held
* by a source at the pump node, as the pump's high output impedance leaves them). Controller levels
* come through 100 ohm (a flop's output) with 60 ps edges. The gate's rstn has its own source so that
* the stopped-input case can keep it high while the ring's en stops ck; elsewhere it follows ring_en,
* as in the core.
*
* Start-up case (d) in every run: the two synchroniser flops and the gate latch start ENABLED by .ic
* (m1 s1 m2 s2 l below), with the ring stopped (ck low) and rstn low; only the clear may stop pulses
* until gate_en has come through the synchroniser.

.include stim.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* controller levels through 100 ohm
vbe bes 0 {vdd}
rbe bes bias_en 100
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rbyp byps byp 100
rre rens ring_en 100
rgr grsts grstn 100
rge gens gate_en 100
vp0 p0 0 0
vp1 p1 0 {vdd}
vdr divrs 0 {vdd}
rdr divrs div_rstn 100

* pll_bias as in the core (ib_cp, which feeds the pump there, sinks from vdda here)
xbias vdda 0 bias_en ib_cp ib_ring vddd vddd pll_bias
cw_ibrg ib_ring 0 10f $ estimated wire load as in jampll_core
* control voltage: the pump node held at the lock point's vctrl, the ring fed through the filter
vcp cp 0 {vcp}
xlf cp vco 0 pll_lf
cw_vco vco 0 10f $ estimated wire load as in jampll_core
xring vdda 0 ring_en vco b0 b1 b2 ib_ring ck ph1 ph2 byp pll_ring
cw_ck ck 0 5f $ estimated wire load as in jampll_core
xdiv vddd 0 ck p0 p1 div_rstn div pll_div
cw_div div 0 15f $ pll_pfd's div input, the controller and the wire
xgate vddd 0 ck gate_en gck grstn pll_gate
cw_gck gck 0 3f $ estimated wire load as in jampll_core
xbuf vddd 0 gck clk_out pll_buf
cload clk_out 0 100f $ the 100 fF clock lane

.ic v(xgate.m1)=0 v(xgate.s1)={vdd} v(xgate.m2)=0 v(xgate.s2)={vdd} v(xgate.l)=0

.options method=trap klu

.control
set num_threads=1
save v(ck) v(gck) v(clk_out) v(gate_en) v(ring_en) v(grstn) v(div) i(vdda) i(vddd)
tran 1p $&tstop 0 $&tmax
write gate.raw
.endc
.end
