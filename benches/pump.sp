* pump bench: pll_cp fed by pll_bias; window currents, matched-pulse charge, tristate, dummy buffer, preset into pll_lf
*
* The pump takes its 10 uA reference from its own pll_bias (en high through 100 ohm), as in jampll_core,
* with the core's estimated wire load on ib_cp; ib_ring feeds a pfet_01v8 diode that stands for the ring's
* input, ib_div and ib_pfd go to the supply as in the core. pll_bias has a supply of its own, so that the
* pump's power is the pump's alone (its 10 uA reference included).
* Logic inputs (up/upb/dn/dnb, hold, preset, p0/p1) come through 100 ohm (the driving gate's output
* resistance, roughly) with the core's 8 fF wire load on up/upb/dn/dnb and 50 ps edges; the comparator
* outputs carry 5 fF each (the controller's input flop).
*
* This deck only simulates and writes its raw data (wrdata) into the run folder; benches/pump_post.py
* (the bench's post script) computes every figure from those files and prints it:
*   win_p<P>_<up|dn>.dat    DC sweep of vctrl over 0.45 V .. vdd - 0.45 V in 45 equal steps (20 mV at 1.8 V), one ratio and one
*                           side on (the other off, hold low): vctrl, current into vctrl, dummy node
*   cmp_lo.dat, cmp_hi.dat  DC sweeps of vctrl across each comparator's threshold (2 mV steps over +-20 mV
*                           about the crossing of a 20 mV sweep): vctrl, vlo / vhi
*   idle.dat                operating point at N = 24, hold low, no pulses, vctrl = vdd/2: supply current of
*                           the pump (its own source), current into vctrl
*   tri_<up|dn>_<lo|hi>.dat tristate: UP (or DN) on at N = 24 with vctrl at the window's low (or high) end,
*                           hold rises at 1 ns: time, hold, current into vctrl
*   mp_p<P>_<case>.dat      matched pulses: one UP and one DN pulse of 450 ps at 2 ns (run to 6 ns), vctrl at vdd/2,
*                           from the idle state (both off, as between a locked loop's pulses); case m = equal
*                           widths, u = UP 100 ps wider, d = DN 100 ps wider: time, current into vctrl
*   preset.dat              preset into the real pll_lf from 0 V (DUT 2), then its release with hold, as CLOSE
*                           releases them: time, preset input, vctrl, C2 node, preset drive current, hold input
*
* DUT 2 is DUT 1's pump and pll_bias moved from vctrl's source onto the filter. A second copy would be
* solved at every point and time step of the other runs, where it cost more than half of the DC sweeps and
* short transients. rsrc and rfilt are the two connections, 1 mohm closed and 1e15 ohm open, and the preset
* run swaps them with alterparam and reset.

.param vmid = {vdd/2}
.param tw = 450p          $ matched pulse width: the detector's reset pulse, 330-580 ps (pll_pfd)
.param tper = 20n         $ 50 MHz reference period
.param rsrc = 1m rfilt = 1e15 tpre = 1 trel = 2
.csparam vddc = {vdd}

* ---------------- DUT 1: window, comparators, power, tristate, matched pulses (vctrl held by a source)
* The logic inputs are pulse sources: the control section sets their levels (a pulse from a level to the
* same level is a DC level) and their pulses.
vdd1 vdda1 0 {vdd}
vddb1 vddb1 0 {vdd}
rbe1 vddb1 ben1 100
xb1 vddb1 0 ben1 ib1 ibr1 vddb1 vddb1 pll_bias
xlr1 ibr1 ibr1 vddb1 vddb1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stands for the ring's input diode
cw_ib1 ib1 0 10f   $ the core's estimated wire load on ib_cp
vup  up_s  0 pulse({vdd} {vdd} 2n 50p 50p {tw} {tper})
vupb upb_s 0 pulse(0 0 2n 50p 50p {tw} {tper})
vdn  dn_s  0 pulse(0 0 2n 50p 50p {tw} {tper})
vdnb dnb_s 0 pulse({vdd} {vdd} 2n 50p 50p {tw} {tper})
vp0  p0_s  0 0
vp1  p1_s  0 {vdd}
vpr  pr_s  0 pwl(0 0 {tpre} 0 {tpre+50p} {vdd} {trel} {vdd} {trel+50p} 0)
vhold hold_s 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)
rup  up_s  up  100
rupb upb_s upb 100
rdn  dn_s  dn  100
rdnb dnb_s dnb 100
rp0  p0_s  p0  100
rp1  p1_s  p1  100
rpr  pr_s  pr  100
rhold hold_s hold 100
cw_up1 up 0 8f    $ the core's estimated wire loads from the detector
cw_upb1 upb 0 8f
cw_dn1 dn 0 8f
cw_dnb1 dnb 0 8f
vc  vcs 0 {vdd/2}
rvc vcs vctrl {rsrc}
x1 vdda1 0 up upb dn dnb hold pr p0 p1 ib1 vctrl vlo vhi pll_cp
cvlo vlo 0 5f
cvhi vhi 0 5f

* ---------------- DUT 2: preset into the real filter, all its capacitors from 0 V, hold high
* the filter hangs on DUT 1's vctrl, open until the preset run
vm2 vctrl cpm 0   $ measures the preset drive
rlf cpm cp2 {rfilt}
xlf cp2 vco2 0 pll_lf
cring vco2 0 20f   $ the ring's control-input gate load (estimate)
.ic v(cp2)=0 v(xlf.nc2)=0 v(vco2)=0

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let vd = vddc
let vlo_w = 0.45
let vhi_w = vd - 0.45
let vh2 = vd/2
let wstep = (vhi_w - vlo_w)/45
* pulse widths (vectors made here, before any analysis, stay visible from every later plot)
let wm = 450e-12
let wx = 550e-12

* Run the DC sweeps without the compatibility mode that signoff sets (ngbehavior=hsa). Under hs, ngspice
* solves every point of a dc sweep as a cold operating point, and the pump's dummy buffer (a unity-gain
* op-amp) keeps plain Newton from converging from that start, so each point took a dynamic gmin stepping.
* Without it each point starts from the previous one. The mode is read again whenever a file is sourced,
* hence the empty source; the kit's models were already read under hsa, and the transients below run
* under it again.
set mode_run = $ngbehavior
unset ngbehavior
source /dev/null

* ---- window: three ratios, up then down, 20 mV steps
foreach code 4 5 6
  if $code = 4
    alter vp0 dc = 0
    alter vp1 dc = 0
  end
  if $code = 5
    alter vp0 dc = $&vd
    alter vp1 dc = 0
  end
  if $code = 6
    alter vp0 dc = 0
    alter vp1 dc = $&vd
  end
  foreach dir 1 2
    if $dir = 1
      set dname = up
      alter @vup[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
      alter @vupb[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
      alter @vdn[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
      alter @vdnb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
    else
      set dname = dn
      alter @vup[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
      alter @vupb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
      alter @vdn[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
      alter @vdnb[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    end
    dc vc $&vlo_w $&vhi_w $&wstep
    let iin = vc#branch
    let vdm = v(x1.dmy)
    wrdata win_p{$code}_{$dname}.dat iin vdm
  end
end

* ---- comparator thresholds (both off, no current into vctrl)
alter @vup[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
alter @vupb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
alter @vdn[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
alter @vdnb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
alter vp0 dc = 0
alter vp1 dc = $&vd
* a 20 mV sweep finds each threshold (no crossing: the meas fails and the deck with it), then a 2 mV sweep
* over +-20 mV about it is written
dc vc 0.40 0.60 0.02
meas dc xlo when v(vlo)=$&vh2 fall=1
let va = xlo - 0.02
let vb = xlo + 0.02
dc vc $&va $&vb 0.002
wrdata cmp_lo.dat v(vlo)
let va = vd - 0.60
let vb = vd - 0.40
dc vc $&va $&vb 0.02
meas dc xhi when v(vhi)=$&vh2 rise=1
let va = xhi - 0.02
let vb = xhi + 0.02
dc vc $&va $&vb 0.002
wrdata cmp_hi.dat v(vhi)
set ngbehavior = $mode_run
source /dev/null

* ---- power at N = 24, hold low, no pulses, vctrl = vdd/2 (the pump's own supply)
alter vc dc = $&vh2
op
let isup = -vdd1#branch
let iin = vc#branch
wrdata idle.dat isup iin

* ---- tristate: UP or DN on at N = 24, vctrl at either end of the window, hold rises at 1 ns
foreach dir 1 2
  if $dir = 1
    set dname = up
    alter @vup[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
    alter @vupb[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    alter @vdn[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    alter @vdnb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
  else
    set dname = dn
    alter @vup[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    alter @vupb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
    alter @vdn[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
    alter @vdnb[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
  end
  foreach end 1 2
    if $end = 1
      set ename = lo
      alter vc dc = $&vlo_w
    else
      set ename = hi
      alter vc dc = $&vhi_w
    end
    tran 2p 6n 0 5p
    let iin = vc#branch
    wrdata tri_{$dname}_{$ename}.dat v(hold) iin
  end
end

* ---- matched pulses: three ratios; m equal widths, u UP 100 ps wider, d DN 100 ps wider; hold low
alter vc dc = $&vh2
alter @vhold[pulse] = [ 0 0 1n 50p 50p 1u 2u ]
foreach code 4 5 6
  if $code = 4
    alter vp0 dc = 0
    alter vp1 dc = 0
  end
  if $code = 5
    alter vp0 dc = $&vd
    alter vp1 dc = 0
  end
  if $code = 6
    alter vp0 dc = 0
    alter vp1 dc = $&vd
  end
  foreach cs 1 2 3
    let wu = wm
    let wdn = wm
    set cname = m
    if $cs = 2
      let wu = wx
      set cname = u
    end
    if $cs = 3
      let wdn = wx
      set cname = d
    end
    alter @vup[pulse] = [ 0 $&vd 2n 50p 50p $&wu 20n ]
    alter @vupb[pulse] = [ $&vd 0 2n 50p 50p $&wu 20n ]
    alter @vdn[pulse] = [ 0 $&vd 2n 50p 50p $&wdn 20n ]
    alter @vdnb[pulse] = [ $&vd 0 2n 50p 50p $&wdn 20n ]
    tran 2p 6n 0 5p
    let iin = vc#branch
    wrdata mp_p{$code}_{$cname}.dat iin
  end
end

* ---- preset: DUT 2 from 0 V, then the release
* move the pump onto the filter, preset rising at 10 ns; hold high, UP and DN off, N = 24
* release preset and hold together at 3 us, with vctrl settled at vdd/2, and run 30 ns past it
alterparam rsrc = 1e15
alterparam rfilt = 1m
alterparam tpre = 10n
alterparam trel = 3u
reset
alter @vhold[pulse] = [ $&vd 0 3u 50p 50p 1u 2u ]
alter @vup[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
alter @vupb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
alter @vdn[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
alter @vdnb[pulse] = [ $&vd $&vd 2n 50p 50p 300p 20n ]
alter vp0 dc = 0
alter vp1 dc = $&vd
tran 10n 3.03u
let ipre = vm2#branch
wrdata preset.dat v(pr) v(cp2) v(xlf.nc2) ipre v(hold)
.endc
.end
