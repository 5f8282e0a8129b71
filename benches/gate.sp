gate: pll_gate + pll_buf into 100 fF; runt check through enable, disable, stopped input and start-up
* ck stands for the ring's restored ck: 1.2 GHz, 60 ps edges (0-100 %), 100 ohm source.
* en stands for gate_en from a ref-domain flop: 60 ps edges, 100 ohm source, swept in phase against ck.
* Five transients (alterparam + reset); every one starts with the start-up case (d):
*   t = 0 .. 1.5 ns  rstn low, ck stopped low, en low, and the five latch storage nodes started in the
*                    ENABLED state by .ic (m1 s1 m2 s2 l below), so that only the clear can stop pulses;
*   1.6 ns           rstn high;  tck0 = 2 ns  ck starts;  out pulses before en first rises = start-up pulses.
*   run 0: (a)+(b) en high for 4 periods, low for 4 + dphi; its phase steps by per/16 (16 bursts, a whole period)
*   run 1: (a)+(b) the same, phase -20 .. +20 ps about ck's falling edge (the sampling edge) in 2 ps steps
*   run 2: (a)+(b) the same, phase -20 .. +20 ps about ck's rising edge in 5 ps steps
*   run 4: (a)+(b) the same, phase +24 .. +140 ps after ck's falling edge in 4 ps steps: F1 closes one
*          to two inverter delays after ck's edge, so its true sampling instant lies in this span
*   run 3: (c) en high for 26 periods; ck stops low for 3 periods, later stops high for 3 periods, restarts;
*          also rise_ps, fall_ps, duty_pct and power_mw in the steady enabled part before the first stop.
* Checks: every high and low pulse at out (crossings at vdd/2) against the ck period; in runs 0, 1, 2, 4 each
* en burst must give 3..5 out pulses (4 nominal, one either way for a late resolve) with no missing pulse
* inside a burst; in run 3 the out pulse count must equal ck's rising edges while the gate is open.

.param per=833.333p
.param tck0=2n
.param phi0=0 dphi=52.083p
.param ten0={tck0+4*per+phi0}
.param enpw={4*per-60p} enper={8*per+dphi}
.param tsl=1 tsh=1

vdd vddd 0 {vdd}

* clock: unit pulse, gated by the stop signals (bench only), scaled to the rail, through 100 ohm
vcku cku 0 pulse(0 1 {tck0} 60p 60p {per/2-60p} {per})
vsl sl 0 pulse(0 1 {tsl} 20p 20p {3*per-20p} 1)
vsh sh 0 pulse(0 1 {tsh} 20p 20p {3*per-20p} 1)
bck cks 0 v = {vdd}*(v(cku)*(1-v(sl))*(1-v(sh)) + v(sh))
rck cks ck 100

* enable (asynchronous) and clear
venu enu 0 pulse(0 1 {ten0} 60p 60p {enpw} {enper})
ben ens 0 v = {vdd}*v(enu)
ren ens en 100
vrst rstn 0 pwl(0 0 1.5n 0 1.6n {vdd})

xg vddd 0 ck en gck rstn pll_gate
xb vddd 0 gck out pll_buf
cl out 0 100f $ the 100 fF clock lane

* start-up state: synchroniser flops and gate latch holding 1 (enabled); rstn is low from t = 0
.ic v(xg.m1)=0 v(xg.s1)={vdd} v(xg.m2)=0 v(xg.s2)={vdd} v(xg.l)=0

.options method=trap

.control
set num_threads=1
let tper = 833.333e-12
let tck0 = 2e-9
let minp = 1e3
let nfail = 0
let nstart = 0
* results of run 3, created here (before any analysis) so that they outlive run 3's plot
let nr3 = -1
let nexp3 = -1
let rise_ps = -1
let fall_ps = -1
let duty_pct = -1
let power_mw = -1
let run = 0
while run lt 5
  * ---------------- per-run stimulus
  if run eq 0
    let phi0 = 0
    let dphi = tper/16
    let nb = 16
  end
  if run eq 1
    let phi0 = tper/2 - 20e-12
    let dphi = 2e-12
    let nb = 21
  end
  if run eq 2
    let phi0 = -20e-12
    let dphi = 5e-12
    let nb = 9
  end
  if run eq 4
    let phi0 = tper/2 + 24e-12
    let dphi = 4e-12
    let nb = 30
  end
  if run eq 3
    let phi0 = tper/4
    let dphi = 0
    let nb = 1
    let ten0 = tck0 + 4*tper + phi0
    let penb = 1
    let enpw = 26*tper - 60e-12
    let tsl = tck0 + 14*tper + 0.75*tper + 30e-12
    let tsh = tck0 + 22*tper + 0.25*tper + 30e-12
    let tstop = ten0 + 30*tper
  else
    let ten0 = tck0 + 4*tper + phi0
    let penb = 8*tper + dphi
    let enpw = 4*tper - 60e-12
    let tsl = 1
    let tsh = 1
    let tstop = ten0 + nb*penb + 0.5e-9
  end
  alterparam phi0 = $&phi0
  alterparam dphi = $&dphi
  alterparam enpw = $&enpw
  alterparam enper = $&penb
  alterparam tsl = $&tsl
  alterparam tsh = $&tsh
  reset
  tran 4p $&tstop
  * ---------------- crossings of out at vdd/2
  let vd = v(vddd)[0]
  let vh = vd/2
  let d = v(out) gt vh
  let n = length(d)
  let d0 = d[0,n-2]
  let d1 = d[1,n-1]
  let nr = floor(mean((d1 - d0) gt 0)*(n-1) + 0.5)
  let nf = floor(mean((d0 - d1) gt 0)*(n-1) + 0.5)
  if nf ne nr
    let nfail = nfail + 1
  end
  let m = nr
  if nf lt nr
    let m = nf
  end
  let rt = vector(nr + 1)
  let ft = vector(nf + 1)
  let k = 0
  while k lt nr
    let kk = k + 1
    meas tran rr when v(out)=$&vh rise=$&kk > /dev/null
    let rt[k] = rr
    let k = k + 1
  end
  let k = 0
  while k lt nf
    let kk = k + 1
    meas tran ff when v(out)=$&vh fall=$&kk > /dev/null
    let ft[k] = ff
    let k = k + 1
  end
  * ---------------- shortest high and low pulse
  let k = 0
  while k lt m
    let w = ft[k] - rt[k]
    if w lt minp
      let minp = w
    end
    if k lt nr - 1
      let w = rt[k+1] - ft[k]
      if w lt minp
        let minp = w
      end
    end
    let k = k + 1
  end
  * ---------------- start-up pulses: out rises before en first rises
  let k = 0
  while k lt nr
    if rt[k] lt ten0
      let nstart = nstart + 1
    end
    let k = k + 1
  end
  * ---------------- missing pulses
  if run eq 3
    * ck's rising edges while the gate is open: en 50 % at ten0 (a quarter period after a rising
    * edge) opens the gate 1.75 periods later and closes it 1.75 periods after en falls
    let lo = ten0 + 1.5*tper
    let hi = ten0 + 26*tper + 1.5*tper
    let cd = v(ck) gt vh
    let c0 = cd[0,n-2]
    let c1 = cd[1,n-1]
    let tt1 = time[1,n-1]
    let nexp = floor(mean(((c1 - c0) gt 0)*(tt1 ge lo)*(tt1 lt hi))*(n-1) + 0.5)
    let dn = nr - nexp
    if dn ne 0
      let nfail = nfail + abs(dn)
    end
    * edges, duty and power in the steady enabled part (out pulses 3..7, before the first stop)
    let v20 = vd*0.2
    let v80 = vd*0.8
    meas tran t20r when v(out)=$&v20 rise=3 > /dev/null
    meas tran t80r when v(out)=$&v80 rise=3 > /dev/null
    meas tran t80f when v(out)=$&v80 fall=3 > /dev/null
    meas tran t20f when v(out)=$&v20 fall=3 > /dev/null
    let rise_ps = (t80r - t20r)*1e12
    let fall_ps = (t20f - t80f)*1e12
    let dsum = 0
    let k = 2
    while k lt 6
      let dsum = dsum + (ft[k] - rt[k])/(rt[k+1] - rt[k])
      let k = k + 1
    end
    let duty_pct = dsum/4*100
    let tp0 = rt[2]
    let tp1 = rt[6]
    meas tran iavg avg i(vdd) from=$&tp0 to=$&tp1 > /dev/null
    let power_mw = -iavg*vd*1e3
    let nexp3 = nexp
    let nr3 = nr
  else
    let j = 0
    while j lt nb
      let a0 = ten0 + j*penb
      let a1 = a0 + penb
      let c = 0
      let k = 0
      while k lt nr
        if (rt[k] ge a0) and (rt[k] lt a1)
          let c = c + 1
        end
        let k = k + 1
      end
      if (c lt 3) or (c gt 5)
        let nfail = nfail + 1
      end
      let j = j + 1
    end
    let nbound = 0
    let k = 0
    while k lt nr - 1
      if rt[k+1] - rt[k] gt 1.5*tper
        let nbound = nbound + 1
      end
      let k = k + 1
    end
    if nbound gt nb - 1
      let nfail = nfail + nbound - nb + 1
    end
  end
  let run = run + 1
end
let min_pulse_pct = minp/tper*100
echo "curve run3 out_pulses $&nr3 expected $&nexp3"
echo "min_pulse_pct = $&min_pulse_pct"
echo "startup_pulses = $&nstart"
echo "failures = $&nfail"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
