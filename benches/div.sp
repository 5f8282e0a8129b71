div: the divider counted from the ring itself: pll_bias -> pll_ring -> pll_div, N = 16, 20, 24 in turn
* Run by benches/divrange.py (command bench `div`), once for each tested frequency, which includes the
* corner's models and the cells above this body and writes stim.spice beside it: ck's driver (the ring
* with its bias and filter, or the stand-in below), the band bits and the pump-node voltage that set
* the ring's frequency, the ring's en, the divider's rstn and ratio bits (p changes only while rstn
* holds the divider, as the controller does), the stop time and the largest step (50 a cycle of the
* ring). The deck only writes its waveforms (div.raw); benches/divrange.py and
* benches/chain_measure.py count the periods.
*
* Wiring as in jampll_core: pll_bias feeds the ring's ib; the ring's ck drives the divider and the
* clock gate (closed, its real load on ck); vctrl reaches the ring through the loop filter (pll_lf: R3
* and C3, with C1 and C2 held by a source at the pump node). The gate's output buffer and the 100 fF
* lane are left out: the divider does not drive them, and with the gate closed they put no load on ck.
* Controller levels come through 100 ohm with 60 ps edges; div is loaded by 15 fF (pll_pfd's div
* input, the controller and the wire).
*
* Above the ring's own top (band 7 at vctrl = vdd) no setting of the ring reaches 1.15 x f_top: with
* its pump node raised beyond vdd the ring saturates within about 1 % of f_top
* (doc/failures/div-ring-top.md).
* There, and only there, ck comes from a stand-in: a pulse source through 100 ohm whose duty and 20-80 %
* rise and fall times are the ring's own, measured on ck in this bench's run at band 7, vctrl = vdd
* (the ring's top), with the same loads on ck. It is a bench stimulus, outside the IP; benches/divrange.py
* prints the duty and edges that each such run reached beside the ring's. Those runs leave out the
* ring's bias and filter, which feed nothing else.
*
* A probe run (probe > 0 in stim.spice) reads the ring's frequency before the counting run is sized:
* it stops after that many rising edges of ck from tread on. A resume after the run's end would start
* it again, so the loop stops at the end.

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
rdr divrs div_rstn 100
rp0 p0s p0 100
rp1 p1s p1 100
vge gens 0 0
rge gens gate_en 100

* ck's driver comes from stim.spice: the ring itself with pll_bias and pll_lf, or above its top the
* stand-in described above
cw_ck ck 0 5f $ estimated wire load as in jampll_core
xdiv vddd 0 ck p0 p1 div_rstn div pll_div
cw_div div 0 15f $ pll_pfd's div input, the controller and the wire
xgate vddd 0 ck gate_en gck ring_en pll_gate
cw_gck gck 0 3f $ estimated wire load as in jampll_core

.options method=trap klu

.control
set num_threads=1
save v(ck) v(div) v(div_rstn) v(p0) v(p1) i(vddd)
if probe > 0
  stop when time > $&tread
end
tran 1p $&tstop 0 $&tmax

* end a probe after its rising edges
let rises = 0
while rises < probe
  delete all
  stop when v(ck) < $&vmid
  let tnow = time[length(time) - 1]
  if tnow > tstop - tmax / 2
    break
  end
  resume
  delete all
  stop when v(ck) > $&vmid
  let tnow = time[length(time) - 1]
  if tnow > tstop - tmax / 2
    break
  end
  resume
  let rises = rises + 1
end
write div.raw
.endc
.end
