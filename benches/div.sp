div bench: pll_div count check over input frequency and N, power at 1.2 GHz, first edge after rstn
* ck: pulse source through 100 ohm, edges 15 % of the period (>= 40 ps), full rail.
* For each input frequency and N (p1p0 = 00, 01, 10): rstn released at the middle of a ck low phase
* (3.75 ck periods), then the div rising edges are found in the waveform; periods 3 and 4 are checked
* against N input periods within +-0.5 input period (a missing edge counts as a wrong period).
* Loads: div 15 fF (pll_pfd div input, controller, wiring), ck only the divider input.

.param fck=1.2e9 pp0=0 pp1=0
.param tck={1/fck} trf={max(0.15/fck, 40e-12)}

vsup vddd 0 {vdd}
vck ckin 0 pulse(0 {vdd} {0.25*tck-0.5*trf} {trf} {trf} {0.5*tck-trf} {tck})
rck ckin ck 100
vrst rstn 0 pwl(0 0 {3.75*tck-50e-12} 0 {3.75*tck+50e-12} {vdd})
vp0 p0 0 {pp0*vdd}
vp1 p1 0 {pp1*vdd}
xdut vddd 0 ck p0 p1 rstn div pll_div
cdiv div 0 15f   ; pll_pfd div input + controller + wiring estimate

.options method=trap interp
.control
set num_threads=1
let flist = vector(8)
let flist[0] = 0.3e9
let flist[1] = 0.6e9
let flist[2] = 1.0e9
let flist[3] = 1.4e9
let flist[4] = 1.8e9
let flist[5] = 2.1e9
let flist[6] = 2.4e9
let flist[7] = 2.7e9
let errs = 0
let fmax = 0
let okbelow = 1
let power = 0
let fe16 = 0
let fe20 = 0
let fe24 = 0
let fi = 0
while fi < 8
  let f = flist[fi]
  let ferr = 0
  let ni = 0
  while ni < 3
    let nn = 16 + 4*ni
    let q1 = 0
    let q0 = 0
    if ni = 1
      let q0 = 1
    end
    if ni = 2
      let q1 = 1
    end
    alterparam fck = $&f
    alterparam pp0 = $&q0
    alterparam pp1 = $&q1
    reset
    let t = 1/f
    let tstop = (12 + 4.05*nn)*t
    let tstep = t/10
    tran $&tstep $&tstop 0 $&tstep
    let vh = v(vddd)[0]/2
    let tv = time
    let dv = v(div)
    let npts = length(tv)
    let nedge = 0
    let ed = vector(8)
    let k = 1
    while k < npts
      if dv[k-1] < vh
        if dv[k] >= vh
          if nedge < 8
            let ed[nedge] = tv[k-1] + (vh - dv[k-1])*(tv[k]-tv[k-1])/(dv[k]-dv[k-1])
          end
          let nedge = nedge + 1
        end
      end
      let k = k + 1
    end
    let bad = 0
    let j = 2
    while j < 4
      if j + 1 < nedge
        let per = (ed[j+1] - ed[j])/t
        if abs(per - nn) > 0.5
          let bad = bad + 1
        end
      else
        let bad = bad + 1
      end
      let j = j + 1
    end
    let tr0 = 3.75*t
    let fe = -1
    if nedge > 0
      let fe = (ed[0] - tr0)/t
    end
    echo "run f_in_ghz $&f nn $&nn rising_edges $&nedge bad_periods $&bad first_edge $&fe"
    let errs = errs + bad
    let ferr = ferr + bad
    let ni = ni + 1
  end
  if ferr = 0
    if okbelow = 1
      let fmax = f/1e9
    end
  else
    let okbelow = 0
  end
  let fi = fi + 1
end
* at 1.2 GHz (the loop's top output): first div edge after rstn for each N, and power at N = 24,
* supply current averaged over two whole div periods (points 160..1119 at t/20: 8 to 56 ck periods)
let ni = 0
while ni < 3
  let nn = 16 + 4*ni
  let q1 = 0
  let q0 = 0
  if ni = 1
    let q0 = 1
  end
  if ni = 2
    let q1 = 1
  end
  alterparam fck = 1.2e9
  alterparam pp0 = $&q0
  alterparam pp1 = $&q1
  reset
  let t = 1/1.2e9
  let tstop = 12*t
  if ni = 2
    let tstop = 56*t
  end
  let tstep = t/20
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vddd)[0]/2
  let tv = time
  let dv = v(div)
  let npts = length(tv)
  let fe = -1
  let k = 1
  while k < npts
    if dv[k-1] < vh
      if dv[k] >= vh
        let fe = (tv[k-1] + (vh - dv[k-1])*(tv[k]-tv[k-1])/(dv[k]-dv[k-1]) - 3.75*t)/t
        let k = npts
      end
    end
    let k = k + 1
  end
  if ni = 0
    let fe16 = fe
  end
  if ni = 1
    let fe20 = fe
  end
  if ni = 2
    let fe24 = fe
    let isup = i(vsup)
    let iavg = mean(isup[160,1119])
    let power = -iavg*2*vh*1000
  end
  let ni = ni + 1
end
echo "count_errors = $&errs"
echo "f_max_ghz = $&fmax"
echo "power_mw = $&power"
echo "first_edge_cycles_n16 = $&fe16"
echo "first_edge_cycles_n20 = $&fe20"
echo "first_edge_cycles_n24 = $&fe24"
.endc
.end
