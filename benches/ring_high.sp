* ring high-end bench: pll_ring band 7 at the top of the control window (vdd - 0.45 V) alone
*
* The circuit, the start and the data lines are those of the ring bench (benches/ring.sp), for its one point
* band 7 at vctrl = vdd - 0.45 V: en and byp rise together at 0.2 ns, byp falls at 6 ns, and a point whose
* band gate is still over 3 mV from its stopped level at the read runs again with byp held 1 us.
* benches/ring_post.py --high prints f_high_ghz and start_step_max_mv from the lines below.
* The ring deck takes this point's step and stop from the frequency of the point below it (vdd - 0.55 V),
* which is not run here. The short run takes the ring deck's smallest step (7 ps), and the long run a step of
* 50 a cycle at 1.5 times the short run's frequency, so never longer than the ring deck's. Each stops 7.5
* periods of 1 GHz after the 8 ns settling, which holds the six rising edges of any ring that meets 1.2 GHz.

.csparam vddc = {vdd}
vdda vdda 0 {vdd}
* band bits, en and byp from the controller (about 100 ohm of flop output, 60 ps edges)
vb0 b0s 0 {vdd}
vb1 b1s 0 {vdd}
vb2 b2s 0 {vdd}
vbyp byps 0 pulse(0 {vdd} 0.2n 60p 60p 5.74n 1)
ven ens 0 pulse(0 {vdd} 0.2n 60p 60p 1 2)
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rbyp byps byp 100
ren ens en 100
* the ring's bias current from pll_bias itself, on a supply of its own
vddb vddb 0 {vdd}
xbias vddb 0 vddb vddb ib vddb vddb pll_bias
* vctrl from the loop filter's R3/C3, a low impedance at these frequencies
vvc vctrl 0 {vdd-0.45}
xr vdda 0 en vctrl b0 b1 b2 ib ck ph1 ph2 byp pll_ring
cck ck 0 15f
* ck: two gate inputs (divider's first TSPC stage, clock gate) 10 fF + 5 fF estimated wire
cph1 ph1 0 5f
* ph1 load estimate
cph2 ph2 0 5f
* ph2 load estimate
.options method=trap klu

.control
set num_threads=1
let vdd = vddc
let vh = vdd/2
echo ringbench vdd $&vdd
let b = 7
let vc = vdd - 0.45
let tmx = 7e-12
let tst = 8e-9 + 7.5/1e9

* start as the controller does, and hold byp 1 us where the gate has not settled
set hold = 6e-9
set tries = 0
while $tries < 1
  let hd = $hold
  let pw = hd - 0.26e-9
  alter @vbyp[pulse] = [ 0 $&vdd 0.2e-9 60e-12 60e-12 $&pw 1 ]
  let tread = hd + 2e-9
  let tend = tst + hd - 6e-9
  let tend = ceil(tend/1e-10)*1e-10
  tran 7p $&tend 0 $&tmx
  meas tran r1 when v(ck)=$&vh rise=1 td=$&tread
  meas tran r2 when v(ck)=$&vh rise=2 td=$&tread
  meas tran r3 when v(ck)=$&vh rise=3 td=$&tread
  meas tran r4 when v(ck)=$&vh rise=4 td=$&tread
  meas tran r5 when v(ck)=$&vh rise=5 td=$&tread
  meas tran r6 when v(ck)=$&vh rise=6 td=$&tread
  meas tran f1 when v(ck)=$&vh fall=1 td=$&tread
  meas tran f2 when v(ck)=$&vh fall=2 td=$&tread
  meas tran f3 when v(ck)=$&vh fall=3 td=$&tread
  meas tran f4 when v(ck)=$&vh fall=4 td=$&tread
  meas tran f5 when v(ck)=$&vh fall=5 td=$&tread
  meas tran f6 when v(ck)=$&vh fall=6 td=$&tread
  meas tran ia avg i(vdda) from=r1 to=r6
  meas tran vt avg v(xr.vtop) from=r1 to=r6
  meas tran g0 find v(xr.xbank.ngp) at=0.1n
  meas tran g1 find v(xr.xbank.ngp) at=$&hd
  meas tran g2 avg v(xr.xbank.ngp) from=r1 to=r6
  let gstep = abs(g2 - g0)*1e3
  set tries = 1
  if gstep > 3
    if hd < 1e-7
      * the long run's step from the short run's frequency, as the ring deck's from the point below
      let tmx = 1/(50*1.5*5/(r6 - r1))
      if tmx < 7e-12
        let tmx = 7e-12
      end
      if tmx > 20e-12
        let tmx = 20e-12
      end
      set hold = 1e-6
      set tries = 0
      destroy all
    end
  end
end
let fq = 5/(r6 - r1)/1e9
let pq = -ia*vdd*1e3

* edges from byp's fall
let r1 = r1 - hd
let r2 = r2 - hd
let r3 = r3 - hd
let r4 = r4 - hd
let r5 = r5 - hd
let r6 = r6 - hd
let f1 = f1 - hd
let f2 = f2 - hd
let f3 = f3 - hd
let f4 = f4 - hd
let f5 = f5 - hd
let f6 = f6 - hd
echo curve band $&b vctrl $&vc f_ghz $&fq
echo edges band $&b vctrl $&vc rise $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 fall $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 power_mw $&pq vtop_v $&vt
let hold_ns = hd*1e9
echo gate band $&b vctrl $&vc hold_ns $&hold_ns before_v $&g0 release_v $&g1 read_v $&g2
.endc
.end
