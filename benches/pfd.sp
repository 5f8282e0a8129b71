pfd bench: pll_pfd wrong-sign cycles under frequency offset, static transfer curve, reset pulse
*
* ref (50 MHz) and div come from pulse sources with 80 ps edges through 100 ohm; rst through 100 ohm.
* Each output carries the pump's 6 units x 2 switch gates (25 fF) plus 5 fF of wire.
* The whole deck is one circuit; the control block changes the sources' timing with alterparam.
*
* Figures:
*   wrong_sign_cycles  reference cycles whose net UP-minus-DN on-time has the wrong sign, summed over
*                      div = 50 MHz x (1+x), x = -40 -20 -10 -5 +5 +10 +20 +40 %; every cycle counts.
*                      Each run starts with div 1 ns on the side the offset drives it to (div late when
*                      div is slow, early when div is fast), so no cycle starts at an exact tie whose
*                      sign is undefined. Each run lasts floor(1.95/|x|) + 2 reference cycles, so that the
*                      error passes 2 pi and then 4 pi (2 reference periods) before the run ends.
*   reset_ps           width at vdd/2 of the simultaneous UP and DN pulses at zero phase error, mean of both
*   dead_ps            0 if a static offset of +-10 ps already gives a net on-time of at least half the
*                      offset on the right side, 10 if only +-20 ps does, 40 if neither does
*   gain_err_pct       worst deviation of the transfer slope from 1 between -0.8 and +0.8 periods
* Data lines (no '='):
*   transfer dphi_ns X net_ps Y     mean net on-time over cycles 3-4 for a static div delay X
*   offset x_pct X cycles N wrong W worst_ps P
* On-time is the integral of v(out)/vdd, so finite edges count by their area.

.param tref = 20n
.param tdr = 2n
.param tdd = 2n
.param tpd = 20n
vsup vddd 0 {vdd}
vref rs 0 pulse(0 {vdd} {tdr} 80p 80p {tref/2-80p} {tref})
rref rs ref 100
vdiv ds 0 pulse(0 {vdd} {tdd} 80p 80p {tpd/2-80p} {tpd})
rdiv ds div 100
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
rrst rsts rst 100

xdut vddd 0 ref div rst up upb dn dnb pll_pfd

* load: charge pump, 6 units x 2 switch gates (~25 fF) + 5 fF estimated wire, on each output
cup  up  0 30f
cupb upb 0 30f
cdn  dn  0 30f
cdnb dnb 0 30f

.options method=trap trtol=1

.control
set num_threads=1
let tp = 20e-9
let dt = 2e-12
let wrong_total = 0
let ntrans = 0

* ---------- frequency offsets
let xs = vector(8)
let xs[0] = -0.40
let xs[1] = -0.20
let xs[2] = -0.10
let xs[3] = -0.05
let xs[4] = 0.05
let xs[5] = 0.10
let xs[6] = 0.20
let xs[7] = 0.40
let j = 0
while j < 8
  let x = xs[j]
  let ax = abs(x)
  let nc = floor(1.95 / ax) + 2
  let tpdv = tp / (1 + x)
  if x < 0
    let t_r = 2e-9
    let t_d = 3e-9
  else
    let t_r = 3e-9
    let t_d = 2e-9
  end
  alterparam tpd = $&tpdv
  alterparam tdr = $&t_r
  alterparam tdd = $&t_d
  reset
  let tstop = t_r + nc * tp
  tran 2p $&tstop 0 300p
  linearize v(up) v(dn) v(vddd)
  let vh = v(vddd)[10]
  let nd = (v(up) - v(dn)) / vh
  let k = 0
  let wr = 0
  let worst = 1
  while k < nc
    let i1 = floor((t_r + k * tp - 0.5e-9) / dt)
    let i2 = i1 + floor(tp / dt) - 1
    let net = mean(nd[i1,i2]) * tp / 1e-12
    if x > 0
      let net = -net
    end
    if net < 0
      let wr = wr + 1
    end
    if net < worst * 1e9
      let worst = net / 1e9
    end
    let k = k + 1
  end
  let xp = x * 100
  let wps = worst * 1e9
  if x > 0
    let wps = -wps
  end
  echo "offset x_pct $&xp cycles $&nc wrong $&wr worst_ps $&wps"
  let wrong_total = wrong_total + wr
  destroy all
  let j = j + 1
end
echo "wrong_sign_cycles = $&wrong_total"

* ---------- static transfer curve: div delayed by dphi reference periods (ref delayed when negative)
let nph = 31
let ph = vector(35)
let ii = 0
while ii < 31
  let ph[ii] = (ii - 15) * 0.1
  let ii = ii + 1
end
* small offsets for the dead zone, in periods: +-10 and +-20 ps
let ph[31] = 10e-12 / 20e-9
let ph[32] = -10e-12 / 20e-9
let ph[33] = 20e-12 / 20e-9
let ph[34] = -20e-12 / 20e-9
let res = vector(35)
let rst_up = 0
let rst_dn = 0
alterparam tpd = 20n
let ii = 0
while ii < 35
  let p = ph[ii]
  if p < 0
    let t_r = 2e-9 - p * tp
    let t_d = 2e-9
  else
    let t_r = 2e-9
    let t_d = 2e-9 + p * tp
  end
  alterparam tdr = $&t_r
  alterparam tdd = $&t_d
  reset
  let tstop = t_r + 4 * tp
  tran 2p $&tstop 0 300p
  linearize v(up) v(dn) v(vddd)
  let vh = v(vddd)[10]
  let i1 = floor((t_r + 2 * tp - 0.5e-9) / dt)
  let i2 = i1 + floor(2 * tp / dt) - 1
  let net = mean((v(up)[i1,i2] - v(dn)[i1,i2]) / vh) * tp / 1e-12
  let res[ii] = net
  let dns = p * tp / 1e-9
  echo "transfer dphi_ns $&dns net_ps $&net"
  if ii = 15
    let rst_up = mean(v(up)[i1,i2] gt vh / 2) * tp / 1e-12
    let rst_dn = mean(v(dn)[i1,i2] gt vh / 2) * tp / 1e-12
  end
  destroy all
  let ii = ii + 1
end
let reset_ps = (rst_up + rst_dn) / 2
echo "reset_up_ps = $&rst_up"
echo "reset_dn_ps = $&rst_dn"
echo "reset_ps = $&reset_ps"

* dead zone: the smallest offset from which both signs give at least half the offset
let offs = vector(2)
let offs[0] = 10
let offs[1] = 20
let dead = 40
let ok = 1
let q = 1
while q >= 0
  let ip = 31 + 2 * q
  let im = ip + 1
  let good = 0
  if res[ip] >= 0.5 * offs[q]
    if res[im] <= -0.5 * offs[q]
      let good = 1
    end
  end
  if good = 0
    let ok = 0
  end
  if ok = 1
    let dead = offs[q]
  end
  let q = q - 1
end
if dead = 10
  let dead = 0
end
echo "dead_ps = $&dead"

* slope of the linear part against 1 (ideal: net on-time = phase offset), -0.8 .. +0.8 periods
let gerr = 0
let ii = 7
while ii <= 23
  if ii <> 15
    let ideal = (ii - 15) * 0.1 * tp / 1e-12
    let e = abs(res[ii] - res[15] - ideal) / abs(ideal) * 100
    if e > gerr
      let gerr = e
    end
  end
  let ii = ii + 1
end
echo "gain_err_pct = $&gerr"
.endc
.end
