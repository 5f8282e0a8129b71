* pump bench: pll_cp window currents, tristate time, preset settling into pll_lf, power
*
* Figures (in the rows' units):
*   window_error_pct  largest |I - P x 40 uA| / (P x 40 uA) of the up and the down current over
*                     vctrl = 0.45 V .. vdd - 0.45 V, P = 4, 5, 6 (vctrl from a source, up or dn on by DC level)
*   tristate_ns       hold crossing vdd/2 (up on, 100 ps edge) -> current into vctrl below 1 % of Icp (N = 24)
*   preset_settle_ns  preset rising (vdd/2) -> vctrl within 10 mV of vdd/2, with pll_lf on vctrl from 0 V;
*                     preset_c2_settle_ns gives the same for the C2 node behind R2
*   power_mw          pump, dummy buffer and comparators at N = 24, hold low, no pulses, vctrl = vdd/2
* Data lines (no '='): curve p P dir up|dn vctrl V i_ua I
*
* Inputs reach the pumps through 100 ohm (the PFD's output resistance, roughly); the comparator
* outputs carry 5 fF each (the controller's input flop).

.param vmid = {vdd/2}
.csparam vddc = {vdd}

* ---------------- DUT 1: window, tristate, power (vctrl held by a source)
vdd1 vdda1 0 {vdd}
vup  up_s  0 {vdd}
vupb upb_s 0 0
vdn  dn_s  0 0
vdnb dnb_s 0 {vdd}
vp0  p0_s  0 0
vp1  p1_s  0 {vdd}
vpr  pr_s  0 0
vhold hold_s 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)
rup  up_s  up  100
rupb upb_s upb 100
rdn  dn_s  dn  100
rdnb dnb_s dnb 100
rp0  p0_s  p0  100
rp1  p1_s  p1  100
rpr  pr_s  pr  100
rhold hold_s hold 100
ibias1 ib1 0 dc 10u
vc  vctrl 0 {vdd/2}
x1 vdda1 0 up upb dn dnb hold pr p0 p1 ib1 vctrl vlo vhi pll_cp
cvlo vlo 0 5f   $ controller input
cvhi vhi 0 5f

* ---------------- DUT 2: preset into the real filter, all its capacitors from 0 V, hold high
vdd2 vdda2 0 {vdd}
vz   z2 0 0
vo2  o2 0 {vdd}
rz1 z2 up2  100
rz2 o2 upb2 100
rz3 z2 dn2  100
rz4 o2 dnb2 100
rz5 z2 p02  100
rz6 o2 p12  100
rz7 o2 hold2 100
vpre pre_s pre_t pwl(0 0 10n 0 10.1n {vdd})
vpredc pre_t 0 0   $ set to vdd during the DC analyses so that the filter node is driven there
rpre pre_s pre2 100
ibias2 ib2 0 dc 10u
x2 vdda2 0 up2 upb2 dn2 dnb2 hold2 pre2 p02 p12 ib2 vc2 vlo2 vhi2 pll_cp
vm2 vc2 cp2 0   $ measures the preset drive
xlf cp2 vco2 0 pll_lf
cring vco2 0 20f   $ the ring's control-input gate load (estimate until pll_ring is measured)
cvlo2 vlo2 0 5f
cvhi2 vhi2 0 5f
.ic v(cp2)=0 v(xlf.nc2)=0 v(vco2)=0

.options method=trap

.control
set num_threads=1
let vd = vddc
let vlo_w = 0.45
let vhi_w = vd - 0.45
let wstep = (vhi_w - vlo_w)/18
* results that must outlive each analysis's plot are kept in shell variables
set worst = 0
set worst_p = 0
set mm_mid = 0
set mm_win = 0
let vh2 = vd/2
let ith = 0.01*240e-6
let vhp = vd/2
let vb = vd - 0.6
let vt = vd - 0.4
alter vpredc dc = $&vd

* ---- window: three ratios, up then down
foreach code 0 1 2
  if $code = 0
    alter vp0 dc = 0
    alter vp1 dc = 0
    let pp = 4
  end
  if $code = 1
    alter vp0 dc = $&vd
    alter vp1 dc = 0
    let pp = 5
  end
  if $code = 2
    alter vp0 dc = 0
    alter vp1 dc = $&vd
    let pp = 6
  end
  let iset = pp*40e-6
  foreach dir 1 2
    if $dir = 1
      alter vup dc = $&vd
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $&vd
    else
      alter vup dc = 0
      alter vupb dc = $&vd
      alter vdn dc = $&vd
      alter vdnb dc = 0
    end
    dc vc $&vlo_w $&vhi_w $&wstep
    if $dir = 1
      let iout = vc#branch
    else
      let iout = -vc#branch
    end
    let err = abs(iout/iset - 1)*100
    let em = vecmax(err)
    if em > $worst
      set worst = $&em
      set worst_p = $&pp
    end
    if $dir = 1
      set upplot = $curplot
    else
      let iupv = {$upplot}.vc#branch
      let mmv = abs(iupv - iout)/iset*100
      let mw = vecmax(mmv)
      let mmid = mmv[9]
      if mw > $mm_win
        set mm_win = $&mw
      end
      if mmid > $mm_mid
        set mm_mid = $&mmid
      end
    end
    let sw = vctrl
    let iua = iout*1e6
    let k = 0
    while k < length(sw)
      let sv = sw[k]
      let iv = iua[k]
      if $dir = 1
        echo curve p $&pp dir up vctrl $&sv i_ua $&iv
      else
        echo curve p $&pp dir dn vctrl $&sv i_ua $&iv
      end
      let k = k + 1
    end
  end
end
echo window_error_pct = $worst
echo window_worst_ratio_p = $worst_p
echo updn_mismatch_mid_pct = $mm_mid
echo updn_mismatch_window_pct = $mm_win

* ---- comparator thresholds (hold high, no current into vctrl)
alter vup dc = 0
alter vupb dc = $&vd
alter vdn dc = 0
alter vdnb dc = $&vd
alter vp0 dc = 0
alter vp1 dc = $&vd
dc vc 0.4 0.6 0.004
meas dc vlo_thr_v when v(vlo)=$&vh2 fall=1
echo vlo_threshold_v = $&vlo_thr_v
dc vc $&vb $&vt 0.004
meas dc vhi_thr_v when v(vhi)=$&vh2 rise=1
echo vhi_threshold_v = $&vhi_thr_v

* ---- power at N = 24, hold low, no pulses, vctrl = vdd/2 (DUT 1 supply only)
alter vc dc = $&vh2
op
let pw = -vdd1#branch*vd*1000
echo power_mw = $&pw
let imis = vc#branch*1e9
echo idle_vctrl_current_na = $&imis

* ---- tristate: up on at N = 24, hold rises at 10 ns
alter vup dc = $&vd
alter vupb dc = 0
tran 5p 14n
meas tran t_hold when v(hold)=$&vh2 rise=1
meas tran t_off when vc#branch=$&ith fall=1
let tri = (t_off - t_hold)*1e9
echo tristate_ns = $&tri
meas tran i_before find vc#branch at=9n
let ib_ua = i_before*1e6
echo up_current_before_hold_ua = $&ib_ua

* ---- preset: DUT 2 from 0 V
alter vpredc dc = 0
tran 10n 3u
meas tran t_pre when v(pre2)=$&vhp rise=1
let ecp = abs(v(cp2) - vhp)
let ec2 = abs(v(xlf.nc2) - vhp)
let n = length(ecp)
let tv = time
let k = n - 1
while k > 0
  if ecp[k] > 0.01
    break
  end
  let k = k - 1
end
let kk = k + 1
if kk > n - 1
  let kk = n - 1
  echo note vctrl not settled by the end of the run
end
let tcp = (tv[kk] - t_pre)*1e9
let k = n - 1
while k > 0
  if ec2[k] > 0.01
    break
  end
  let k = k - 1
end
let kk = k + 1
if kk > n - 1
  let kk = n - 1
  echo note c2 not settled by the end of the run
end
let tc2 = (tv[kk] - t_pre)*1e9
echo preset_settle_ns = $&tcp
echo preset_c2_settle_ns = $&tc2
let idr = vecmax(vm2#branch)*1000
echo preset_drive_ma = $&idr
let vfin = v(cp2)[n-1]
echo preset_final_v = $&vfin
.endc
.end
