* ring bench: pll_ring tuning curves, ck edges and power at every band and control point
*
* The deck measures; benches/ring_post.py (run by signoff after the deck, `post` of the ring bench) computes
* every figure from the data lines below and prints them:
*   f_low_ghz, f_high_ghz, overlap_min_pct, kvco_min_mhz_per_v, kvco_max_mhz_per_v, power_mw, duty_pct,
*   lock_margin_mv (and per-target notes).
* The deck itself prints only f_bot_ghz (band 0 at vctrl = 0) and f_top_ghz (band 7 at vctrl = vdd), two
* measured points that the divider bench reads from this deck's log.
* Data lines (no equals sign):
*   ringbench vdd V
*   curve band B vctrl V f_ghz F                      (F = 5 / (6th - 1st rising ck crossing), GHz)
*   edges band B vctrl V rise R1 .. R6 fall F1 .. F6 power_mw P vtop_v T
*       R, F: ck's rising and falling crossings of vdd/2 after the settling time, in s from byp's fall (so that
*       six digits resolve them after a long hold); P: mean vdda power of
*       the ring (band bank, ring, restorers) from R1 to R6; T: mean of the ring's rail vtop over the same time.
*   gate band B vctrl V hold_ns H before_v G0 release_v G1 read_v G2
*       the band units' filtered gate (xr.xbank.ngp): G0 just before en rises, G1 as byp falls H ns after it,
*       G2 its mean from R1 to R6. ring_post.py fails the bench when G2 - G0 exceeds 3 mV at any point,
*       because the curve is then not the settled ring's.
* Each point starts the ring from its stopped state as the controller does: en and byp rise together at
* 0.2 ns and byp falls at 6 ns, once the rail has settled (tau ~1.6 ns); the reads begin 2 ns later. The
* start kicks the gate through the band units' drains by up to ~3 mV where the stopped rail sits below its
* running level, and by ~13 mV at ss_cold in band 7 at vctrl = vdd, where it sits above it. Under byp that
* decays with 0.3 to 0.5 us, far longer than a point runs, so a point whose gate is still over 3 mV off at
* the read runs again with byp held 1 us. At vctrl = 0 the step is at most 7 ps (>= 50 steps a cycle up to
* 2.85 GHz) and the run 38 ns (band 0: 7.5 periods at 0.25 GHz after the settling) or 7.5 periods of the
* previous band's frequency at vctrl = 0; at each later vctrl the previous point's frequency, which the
* curve's rise makes a floor, sets a step of 7 to 20 ps and a shorter run (see below).

.csparam vddc = {vdd}
vdda vdda 0 {vdd}
* band bits, en and byp from the controller (about 100 ohm of flop output, 60 ps edges)
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vbyp byps 0 pulse(0 {vdd} 0.2n 60p 60p 5.74n 1)
ven ens 0 pulse(0 {vdd} 0.2n 60p 60p 1 2)
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rbyp byps byp 100
ren ens en 100
* the ring's bias current comes from pll_bias itself (its ib_ring output), so that the curves are those
* of the loop at this corner; pll_bias runs from its own source so that power_mw is the ring's alone
vddb vddb 0 {vdd}
xbias vddb 0 vddb vddb ib vddb vddb pll_bias
* vctrl comes from the loop filter's R3/C3, a low impedance at these frequencies: a source
vvc vctrl 0 0.9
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
let vl = vector(9)
let vl[0] = 0
let vl[1] = 0.45
let vl[2] = 0.55
let vl[3] = 0.675
let vl[4] = 0.9
let vl[5] = 1.125
let vl[6] = vdd - 0.55
let vl[7] = vdd - 0.45
let vl[8] = vdd
let b = 0
while b < 8
  let bit0 = (b - 2*floor(b/2))*vdd
  let bit1 = (floor(b/2) - 2*floor(b/4))*vdd
  let bit2 = floor(b/4)*vdd
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  let j = 0
  while j < 9
    let vc = vl[j]
    alter vvc dc = $&vc
    * the band's first run (vctrl = 0) leaves 7.5 periods after the 8 ns settling at the previous band's
    * frequency at vctrl = 0 (a floor: the band's current is higher), and at 0.25 GHz for band 0
    let tfirst = 38e-9
    if b > 0
      let tfirst = 8e-9 + 7.5/($fb0*1e9)
    end
    let tmx = 7e-12
    let tst = tfirst
    if j > 0
      * after vctrl = 0 the previous point's frequency fs sets the run (the curve rises with vctrl): the
      * step gives >= 50 steps a cycle up to kf x fs (2 after vctrl = 0, else 1.5), within 7 .. 20 ps, and
      * the stop leaves 7.5 periods of fs after the 8 ns settling (6 rising edges need at most 6 periods
      * at the point's own frequency), never longer than the band's first run
      let kf = 1.5
      if j = 1
        let kf = 2
      end
      let tmx = 1/(50*kf*$fs*1e9)
      if tmx < 7e-12
        let tmx = 7e-12
      end
      if tmx > 20e-12
        let tmx = 20e-12
      end
      let tst = 8e-9 + 7.5/($fs*1e9)
      if tst > tfirst
        let tst = tfirst
      end
    end

    * start as the controller does: byp high from en's rise, released at 6 ns. A point whose band gate is
    * still over 3 mV from its stopped level at the read runs again with byp held 1 us, which the gate's
    * decay under byp (0.3 to 0.5 us) needs.
    set hold = 6e-9
    set tries = 0
    while $tries < 1
      let hd = $hold
      let pw = hd - 0.26e-9
      alter @vbyp[pulse] = [ 0 $&vdd 0.2e-9 60e-12 60e-12 $&pw 1 ]
      let tread = hd + 2e-9
      let tend = tst + hd - 6e-9
      * the stop rounded up to 0.1 ns: at ff_hot (band 0, vctrl 0.55 V, stop 23.79 ns) ngspice's last
      * step fell below its minimum there and the run aborted (timestep too small)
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
    set fs = "$&fq"
    destroy all
    if j = 0
      set fb0 = "$fs"
    end
    if b = 0
      if j = 0
        let f_bot = $fs
      end
    end
    if b = 7
      if j = 8
        let f_top = $fs
      end
    end
    let j = j + 1
  end
  let b = b + 1
end
echo "f_bot_ghz = $&f_bot"
echo "f_top_ghz = $&f_top"
.endc
.end
