* ring bench: pll_ring tuning curves, coverage, Kvco, band overlap and power
*
* Figures (row units):
*   f_low_ghz           band 0 at vctrl = 0.45 V
*   f_high_ghz          band 7 at vctrl = vdd - 0.45 V
*   overlap_min_pct     least (f_hi(b) - f_lo(b+1)) / (f_hi(b) - f_lo(b)) * 100, window ends 0.45 / vdd-0.45 V
*   kvco_min_mhz_per_v, kvco_max_mhz_per_v   slope (f(1.125 V) - f(0.675 V)) / 0.45 V at each band's middle
*   f_bot_ghz, f_top_ghz  band 0 at vctrl = 0 and band 7 at vctrl = vdd (divider range)
*   power_mw            mean vdda power of the ring (band bank, ring, restorers) at the point nearest 1.2 GHz
* Data lines (no equals sign): curve band B vctrl V f_ghz F
* Each point: en steps high at 0.2 ns (ring starts from its stopped state), 4 ns of settling are skipped,
* and the period is the mean of 5 ck periods (rising crossings of vdd/2). Step at most 10 ps (>= 50 a cycle
* up to 2 GHz).

.csparam vddc = {vdd}
vdda vdda 0 {vdd}
* band bits and byp from the controller (about 100 ohm of flop output, 50 ps edges); en steps at 0.2 ns
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vbyp byps 0 0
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
.options method=trap

.control
set num_threads=1
let vdd = vddc
let vh = vdd/2
let vl = vector(7)
let vl[0] = 0
let vl[1] = 0.45
let vl[2] = 0.675
let vl[3] = 0.9
let vl[4] = 1.125
let vl[5] = vdd - 0.45
let vl[6] = vdd
let fr = vector(56)
let pw = vector(56)
let k = 0
let b = 0
while b < 8
  let bit0 = (b - 2*floor(b/2))*vdd
  let bit1 = (floor(b/2) - 2*floor(b/4))*vdd
  let bit2 = floor(b/4)*vdd
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  let j = 0
  while j < 7
    let vc = vl[j]
    alter vvc dc = $&vc
    if j = 0
      tran 10p 26n 0 10p
    else
      tran 10p 16n 0 10p
    end
    meas tran ta when v(ck)=$&vh rise=1 td=4n
    meas tran tb when v(ck)=$&vh rise=6 td=4n
    meas tran ia avg i(vdda) from=ta to=tb
    let fq = 5/(tb - ta)/1e9
    let pq = -ia*vdd*1e3
    set fs = "$&fq"
    set ps = "$&pq"
    destroy all
    let fr[k] = $fs
    let pw[k] = $ps
    echo curve band $&b vctrl $&vc f_ghz $fs
    let k = k + 1
    let j = j + 1
  end
  let b = b + 1
end
* figures
let f_low = fr[1]
let f_high = fr[7*7 + 5]
let f_bot = fr[0]
let f_top = fr[7*7 + 6]
let ovmin = 1000
let kmin = 1e9
let kmax = 0
let b = 0
while b < 8
  let kv = (fr[b*7 + 4] - fr[b*7 + 2])/0.45*1e3
  if kv < kmin
    let kmin = kv
  end
  if kv > kmax
    let kmax = kv
  end
  if b < 7
    let ov = (fr[b*7 + 5] - fr[(b + 1)*7 + 1])/(fr[b*7 + 5] - fr[b*7 + 1])*100
    if ov < ovmin
      let ovmin = ov
    end
  end
  let b = b + 1
end
let best = 1e9
let pbest = 0
let k = 0
while k < 56
  let m = k - 7*floor(k/7)
  if m > 0
    if m < 6
      if abs(fr[k] - 1.2) < best
        let best = abs(fr[k] - 1.2)
        let pbest = pw[k]
        let fbest = fr[k]
        let kbest = k
      end
    end
  end
  let k = k + 1
end
let bb = floor(kbest/7)
let vb = vl[kbest - 7*bb]
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_pct = $&ovmin"
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"
echo "f_bot_ghz = $&f_bot"
echo "f_top_ghz = $&f_top"
echo "power_mw = $&pbest"
echo note power point band $&bb vctrl $&vb f_ghz $&fbest
.endc
.end
