pfd bench: pll_pfd sign of the net charge under frequency offsets and near +-2 pi, transfer, reset pulse
*
* The deck only simulates: every run writes up and dn with wrdata into its own file, and one line for it
* in pfd_runs.txt (file, kind, timing). benches/pfd_post.py (the bench's post script) reads them and
* computes every figure: wrong_sign_cycles, reset_ps, dead_ps, gain_err_pct and the transfer lines.
*
* Sources: ref (50 MHz) and div are pulse sources with 80 ps edges through 100 ohm (the divider's and the
* pad's output resistance); rst (the controller's pfd_rst) falls at 1 ns through 100 ohm, so every run
* starts from a cleared detector. The first ref edge is at tr, the first div edge at td.
* Load: each output drives one gate of pll_cp's switch drive (up, dn: a NAND2 input, pFET 1.5/0.15 +
* nFET 1.5/0.15; upb, dnb: a NOR2 input, pFET 3/0.15 + nFET 0.75/0.15). At Cox = 8.3 fF/um2 (kit toxe
* 4.15 nm) with overlap and Miller that is 6 to 8 fF; with 5 fF of estimated wire, 15 fF on each output.
*
* Runs (kind in pfd_runs.txt):
*   offset  div = 50 MHz x (1 + x). The phase error (div edge k minus ref edge k, unwrapped from the
*           first pair) starts on the side that the offset drives it to and grows every cycle, so it has
*           one sign for the whole run and never passes an exact tie.
*           x = -40 -20 -10 -5 +5 +10 +20 +40 %: from 1 ns, for floor(1.95/|x|) + 2 reference cycles,
*           so the error passes 2 pi and then 4 pi.
*           x = -3 -2 -1.3 -1 -0.7 -0.5 +0.5 +0.7 +1 +1.3 +2 +3 %: two runs each, one from 2 pi - 2 ns
*           and one from 4 pi - 2 ns, each until the error has grown by 4 ns (ceil(4 ns / drift) + 2
*           cycles), so every crossing of 2 pi and 4 pi is passed in steps of 100 to 600 ps a cycle.
*           A run that starts at 2 pi - 2 ns has ref first and div 18 ns later: the detector is then in
*           the same state (UP on, memories clear) as after a slow approach from zero.
*   static  div delayed by D = +19.00, +19.02, ... +21.00 ns (ref first), and ref delayed by the same D
*           (div first): 20 ps steps across +-(2 pi - 1 ns ... 2 pi + 1 ns), 4 reference cycles after
*           the later first edge.
*   transfer  static phase p = -1.5 ... +1.5 periods in 0.1 steps, and +-10, +-20 ps: div delayed
*           (ref delayed when p < 0), 4 reference cycles.
*
* How the sign is judged (benches/pfd_post.py): cycle k is the window from 0.5 ns before ref edge k to
* 0.5 ns before ref edge k+1 (ref edge k = tr + k tref), for every window wholly inside the run. Its net
* on-time is the integral of (v(up) - v(dn)) / vdd over the window (finite edges count by their area).
* Its phase error is div edge k minus ref edge k, (td + k tdiv) - (tr + k tref). The cycle is wrong when
* the net on-time does not have the sign of the phase error (a net of exactly zero is wrong too); a
* cycle whose phase error is exactly zero (a tie) is not counted. wrong_sign_cycles counts the wrong
* cycles of every offset and static run.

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

* load: one input gate of pll_cp's switch drive (6 to 8 fF) + 5 fF estimated wire, on each output
cup  up  0 15f
cupb upb 0 15f
cdn  dn  0 15f
cdnb dnb 0 15f

.options method=trap trtol=1 klu

.control
set num_threads=1
let tp = 20e-9
echo "pfd_runs 1" > pfd_runs.txt
let nrun = 0

* ---------- frequency offsets: large (from 1 ns), then small (from 2 pi - 2 ns and 4 pi - 2 ns)
let xs = vector(20)
let xs[0] = -0.40
let xs[1] = -0.20
let xs[2] = -0.10
let xs[3] = -0.05
let xs[4] = 0.05
let xs[5] = 0.10
let xs[6] = 0.20
let xs[7] = 0.40
let xs[8] = -0.03
let xs[9] = -0.02
let xs[10] = -0.013
let xs[11] = -0.01
let xs[12] = -0.007
let xs[13] = -0.005
let xs[14] = 0.005
let xs[15] = 0.007
let xs[16] = 0.01
let xs[17] = 0.013
let xs[18] = 0.02
let xs[19] = 0.03
let j = 0
while j < 28
  if j < 8
    let x = xs[j]
    let lag0 = 1e-9
    let nc = floor(1.95 / abs(x)) + 2
  else
    let jj = 8 + floor((j - 8) / 2)
    let x = xs[jj]
    let tpdv = tp / (1 + x)
    let drift = abs(tpdv - tp)
    let lag0 = tp - 2e-9
    if (j - 8) - 2 * floor((j - 8) / 2) = 1
      let lag0 = 2 * tp - 2e-9
    end
    let nc = ceil(4e-9 / drift) + 2
  end
  let tpdv = tp / (1 + x)
  if x < 0
    let t_r = 2e-9
    let t_d = 2e-9 + lag0
  else
    let t_r = 2e-9 + lag0
    let t_d = 2e-9
  end
  alterparam tpd = $&tpdv
  alterparam tdr = $&t_r
  alterparam tdd = $&t_d
  reset
  let tstop = t_r + nc * tp
  tran 2p $&tstop 0 300p
  let vh = v(vddd)[1]
  wrdata pfd_run_$&nrun v(up) v(dn)
  echo "run pfd_run_$&nrun offset x $&x tref $&tp tdiv $&tpdv tr $&t_r td $&t_d tstop $&tstop vdd $&vh" >> pfd_runs.txt
  let nrun = nrun + 1
  destroy all
  let j = j + 1
end

* ---------- static sweep across +-(2 pi - 1 ns ... 2 pi + 1 ns) in 20 ps steps
alterparam tpd = 20n
let s = 0
while s < 2
  let ii = 0
  while ii <= 100
    let dly = 19e-9 + ii * 20e-12
    if s = 0
      let t_r = 2e-9
      let t_d = 2e-9 + dly
      let tstop = t_d + 4 * tp
    else
      let t_r = 2e-9 + dly
      let t_d = 2e-9
      let tstop = t_r + 4 * tp
    end
    alterparam tdr = $&t_r
    alterparam tdd = $&t_d
    reset
    tran 2p $&tstop 0 300p
    let vh = v(vddd)[1]
    wrdata pfd_run_$&nrun v(up) v(dn)
    echo "run pfd_run_$&nrun static x 0 tref $&tp tdiv $&tp tr $&t_r td $&t_d tstop $&tstop vdd $&vh" >> pfd_runs.txt
    let nrun = nrun + 1
    destroy all
    let ii = ii + 1
  end
  let s = s + 1
end

* ---------- transfer: static phase p periods (31 points, -1.5 ... 1.5), then +-10 and +-20 ps
let ph = vector(35)
let ii = 0
while ii < 31
  let ph[ii] = (ii - 15) * 0.1
  let ii = ii + 1
end
let ph[31] = 10e-12 / 20e-9
let ph[32] = -10e-12 / 20e-9
let ph[33] = 20e-12 / 20e-9
let ph[34] = -20e-12 / 20e-9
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
  let vh = v(vddd)[1]
  wrdata pfd_run_$&nrun v(up) v(dn)
  echo "run pfd_run_$&nrun transfer x 0 tref $&tp tdiv $&tp tr $&t_r td $&t_d tstop $&tstop vdd $&vh" >> pfd_runs.txt
  let nrun = nrun + 1
  destroy all
  let ii = ii + 1
end
echo "end $&nrun" >> pfd_runs.txt
echo "pfd deck: $&nrun runs written"
.endc
.end
