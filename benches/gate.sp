gate: the clock chain from the ring itself: pll_bias -> pll_ring -> pll_gate -> pll_buf into 100 fF
* Run by benches/gate.py (command bench `gate`), which includes the corner's models and the cells
* above this body and writes stim.spice beside it: the band bits and control voltage that give the
* ring's 1.2 GHz lock point at this corner, the controller's edges for this run (ring_en, the gate's
* rstn, gate_en), the stop time and the largest step (50 a cycle of the ring), and the sweep's bursts.
* The deck only writes its waveforms (gate.raw); benches/gate.py and benches/chain_measure.py form
* every figure.
*
* Wiring as in jampll_core: pll_bias feeds the ring's ib; the ring's ck drives the gate and the
* divider (its real load, running at N = 24); the gate drives the buffer; the buffer drives the 100 fF
* lane. vctrl reaches the ring through the loop filter itself (pll_lf: R3 and C3, with C1 and C2 held
* by a source at the pump node, as the pump's high output impedance leaves them). Controller levels
* come through 100 ohm (a flop's output) with 60 ps edges. The gate's rstn has its own source so that
* the stopped-input case can keep it high while the ring's en stops ck; elsewhere it follows ring_en,
* as in the core.
*
* gate_en is two sources in series: a fixed PWL (vge, from stim.spice) and one pulse (vgs) that the
* control section below moves to each burst of the enable sweep in turn. The run stops shortly before
* each burst and places the burst's two edges (3 periods apart) at the burst's phase against a falling
* or rising edge of ck 6 periods after the previous burst's, so the phases are set on the run's own ck.
* ck's last edges are read as the mean of its last six falling (and rising) edges, and its period
* from one stop's mean to the next, since a single crossing read between two time steps is off by up
* to half a picosecond. A burst whose edge would fall before the stop ends the run with an error.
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
vgs gsw 0 pulse(0 {vdd} 1 60p 60p 1n 2)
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
let k = 0
let tref = 0
if nburst > 0
  stop when time > $&tfirst
end
tran 1p $&tstop 0 $&tmax

* place each burst live
while k < nburst
  meas tran tlastfall when v(ck)=$&vmid fall=last
  meas tran tlastrise when v(ck)=$&vmid rise=last
  let tback = tlastfall - 5.5 * period
  meas tran tfall1 when v(ck)=$&vmid fall=1 td=$&tback
  meas tran tfall2 when v(ck)=$&vmid fall=2 td=$&tback
  meas tran tfall3 when v(ck)=$&vmid fall=3 td=$&tback
  meas tran tfall4 when v(ck)=$&vmid fall=4 td=$&tback
  meas tran tfall5 when v(ck)=$&vmid fall=5 td=$&tback
  meas tran tfall6 when v(ck)=$&vmid fall=6 td=$&tback
  let tback = tlastrise - 5.5 * period
  meas tran trise1 when v(ck)=$&vmid rise=1 td=$&tback
  meas tran trise2 when v(ck)=$&vmid rise=2 td=$&tback
  meas tran trise3 when v(ck)=$&vmid rise=3 td=$&tback
  meas tran trise4 when v(ck)=$&vmid rise=4 td=$&tback
  meas tran trise5 when v(ck)=$&vmid rise=5 td=$&tback
  meas tran trise6 when v(ck)=$&vmid rise=6 td=$&tback
  let fallmean = (tfall1 + tfall2 + tfall3 + tfall4 + tfall5 + tfall6) / 6
  let risemean = (trise1 + trise2 + trise3 + trise4 + trise5 + trise6) / 6
  if tref = 0
    let plocal = (tfall6 - tfall1) / 5
  else
    let plocal = (fallmean - fallprev) / floor((fallmean - fallprev) / plocal + 0.5)
  end
  let fallprev = fallmean
  let tlastfall = fallmean + 2.5 * plocal
  let tlastrise = risemean + 2.5 * plocal
  if tref = 0
    let tnominal = tlastfall + 2 * plocal
  else
    let tnominal = tref + 6 * plocal
  end
  let tref = tlastfall + floor((tnominal - tlastfall) / plocal + 0.5) * plocal
  let tedge = tref
  if onrise[k] = 1
    let tedge = tlastrise + floor((tref - tlastrise) / plocal) * plocal
  end
  let ton = tedge + phase[k]
  let tdelay = ton - edge / 2
  let width = 3 * plocal - edge
  let tnow = time[length(time) - 1]
  if tdelay < tnow + 2 * tmax
    echo error: burst $&k of the sweep would start at $&tdelay s, before the stop at $&tnow s
    quit 1
  end
  alter @vgs[pulse] = [ 0 $&level $&tdelay $&edge $&edge $&width 1 ]
  let tnext = ton + 3.5 * plocal
  let k = k + 1
  delete all
  if k < nburst
    stop when time > $&tnext
  end
  resume
end

write gate.raw
.endc
.end
