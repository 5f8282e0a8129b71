ring settled: one point of the ring deck, started as the controller starts it and read 12 us later
*
* benches/ring_settled.py writes the point's parameters ahead of this body: vctrl_v, the band bits b0_v b1_v
* b2_v (0 or 1) and tmax_s, the ring deck's own step for that frequency. The window is written to settled.txt.

.param t_en = 10n
.param t_byp = {t_en + 4u}
.param t_end = {t_en + 12u}
.csparam tmax = {tmax_s}
.csparam tend = {t_end}
.csparam tread = {t_end - 50n}

vdda vdda 0 {vdd}

* controller levels through 100 ohm with 60 ps edges: bias_en, ring_en and byp rise together, byp falls 4 us later
vbe bes 0 pwl(0 0 {t_en} 0 {t_en + 60p} {vdd})
ven ens 0 pwl(0 0 {t_en} 0 {t_en + 60p} {vdd})
vbyp byps 0 pwl(0 0 {t_en} 0 {t_en + 60p} {vdd} {t_byp} {vdd} {t_byp + 60p} 0)
vb0 b0s 0 {b0_v * vdd}
vb1 b1s 0 {b1_v * vdd}
vb2 b2s 0 {b2_v * vdd}
rbe bes bias_en 100
ren ens en 100
rbyp byps byp 100
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100

* bias and ring as in the ring deck, with pll_bias now started by bias_en
vddb vddb 0 {vdd}
xbias vddb 0 bias_en vddb ib vddb vddb pll_bias
vvc vctrl 0 {vctrl_v}
xr vdda 0 en vctrl b0 b1 b2 ib ck ph1 ph2 byp pll_ring
cck ck 0 15f
cph1 ph1 0 5f
cph2 ph2 0 5f
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(xr.xbank.ngp) v(xr.vtop)

* run 12 us, keeping the last 50 ns
tran 10p $&tend $&tread $&tmax
wrdata settled.txt v(ck) v(xr.xbank.ngp) v(xr.vtop)
.endc
.end
