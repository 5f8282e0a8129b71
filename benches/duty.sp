duty bench: pll_bias, pll_ring, pll_gate and pll_buf into the 100 fF lane
* benches/duty.py puts the corner's models, the mismatch sample and the cells above this body, and
* writes stim.spice: band, pump-node voltage, ring_en, byp, div_rstn, stop time and largest step.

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
* gate_en high from the start: the lane runs once ck's first edges pass the synchroniser
vge gens 0 {vdd}
rge gens gate_en 100
vp0 p0s 0 0
rp0 p0s p0 100
vp1 p1s 0 {vdd}
rp1 p1s p1 100
rdr divrs div_rstn 100

* bias, and the pump node held at the point's voltage
xbias vdda 0 bias_en ib_cp ib_ring vddd vddd pll_bias
cw_ibrg ib_ring 0 10f
vcp cp 0 {vcp}
xlf cp vco 0 pll_lf
cw_vco vco 0 10f

* ring, divider at N = 24, gate with rstn on ring_en, buffer and lane
xring vdda 0 ring_en vco b0 b1 b2 ib_ring ck ph1 ph2 byp pll_ring
cw_ck ck 0 5f
xdiv vddd 0 ck p0 p1 div_rstn div pll_div
cw_div div 0 15f
xgate vddd 0 ck gate_en gck ring_en pll_gate
cw_gck gck 0 3f
xbuf vddd 0 gck clk_out pll_buf
cload clk_out 0 100f

.options method=trap klu

.control
set num_threads=1
save v(ck) v(clk_out) v(ring_en) v(byp)
tran 1p $&tstop 0 $&tmax
write duty.raw
.endc
.end
