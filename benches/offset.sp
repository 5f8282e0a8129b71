offset bench: static phase error of pll_pfd and pll_cp in lock, from the net charge into pll_lf

.param tref = 20n
.param tdr = 2n
.param tdd = 2n
.param vlock = {0.514*vdd}   $ midway between the comparators' thresholds, 0.306 vdd and 0.722 vdd

* supplies, one of them for the controller's level cells
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vctl vctl 0 {vdd}

* reference and divided clock, 80 ps edges through 100 ohm
vref rs 0 pulse(0 {vdd} {tdr} 80p 80p {tref/2-80p} {tref})
rref rs ref 100
vdiv ds 0 pulse(0 {vdd} {tdd} 80p 80p {tref/2-80p} {tref})
rdiv ds div 100

* controller levels through kit buffer cells (pfd_rst falls at 1 ns, N = 24, hold and preset low)
vrst rst_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
vben ben_in 0 {vdd}
vp0 p0_in 0 0
vp1 p1_in 0 {vdd}
vhold hold_in 0 0
vpre pre_in 0 0
xlrst rst_in 0 0 vctl vctl rst sky130_fd_sc_hd__buf_2
xlben ben_in 0 0 vctl vctl ben sky130_fd_sc_hd__buf_2
xlp0 p0_in 0 0 vctl vctl p0 sky130_fd_sc_hd__buf_2
xlp1 p1_in 0 0 vctl vctl p1 sky130_fd_sc_hd__buf_2
xlhold hold_in 0 0 vctl vctl hold sky130_fd_sc_hd__buf_2
xlpre pre_in 0 0 vctl vctl pre sky130_fd_sc_hd__buf_2

* bias, detector and pump as wired in jampll_core
xbias vdda 0 ben ib_cp ib_ring vddd vddd pll_bias
xlr ib_ring ib_ring vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stands for the ring's input diode
xpfd vddd 0 ref div rst up upb dn dnb pll_pfd
xcp vdda 0 up upb dn dnb hold pre p0 p1 ib_cp pout vlo vhi pll_cp

* the pump's current into the filter
vm pout vctrl 0
xlf vctrl vco 0 pll_lf
cring vco 0 20f   $ the ring's control-input gate load (estimate)
.ic v(vctrl)={vlock} v(xlf.nc2)={vlock} v(vco)={vlock}

* wire loads of jampll_core, and the controller's input flops on the flags
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_vctrl pout 0 20f
cw_vco vco 0 10f
cw_div div 0 10f
cw_ibcp ib_cp 0 10f
cw_ibrg ib_ring 0 10f
cvlo vlo 0 5f
cvhi vhi 0 5f

.options method=trap trtol=1 klu

.control
set num_threads=1
set wr_singlescale
option numdgt=10
let tp = 20e-9
let ncyc = 2
let setting = 6 * 40e-6
let phases = vector(3)
let charges = vector(3)
let phases[0] = -20e-12
let phases[1] = 20e-12
echo "offset_runs 1" > offset_runs.txt

* run each static phase (div edge minus ref edge) from a cleared detector, and read the last cycle
let nrun = 0
while nrun < 3

* place the third phase where the line through the first two crosses zero, so that it lands close to the
* crossing. The figure itself is formed from the written records.
  if nrun = 2
    let slope = (charges[1] - charges[0]) / (phases[1] - phases[0])
    let phases[2] = 0
    if slope > 0
      let phases[2] = phases[0] - charges[0] / slope
    end
    let phases[2] = max(min(phases[2], 1e-9), -1e-9)
  end
  let ph = phases[nrun]
  let t_r = 2e-9
  let t_d = 2e-9
  if ph < 0
    let t_r = 2e-9 - ph
  else
    let t_d = 2e-9 + ph
  end
  alterparam tdr = $&t_r
  alterparam tdd = $&t_d
  reset
  let tstop = t_r + ncyc * tp
  let from = tstop - tp - 0.5e-9
  let to = tstop - 0.5e-9
  tran 2p $&tstop 0 1n

* read the charge from the running integral, because meas integ gave wrong charges in this deck
  let running = integ(i(vm))
  meas tran qfrom find running at=$&from
  meas tran qto find running at=$&to
  let charges[nrun] = qto - qfrom
  let vh = v(vddd)[1]
  let current = i(vm)
  wrdata offset_run_$&nrun current v(vctrl)
  echo "run offset_run_$&nrun tref $&tp tr $&t_r td $&t_d tstop $&tstop vdd $&vh icp $&setting" >> offset_runs.txt
  destroy all
  let nrun = nrun + 1
end
echo "end $&nrun" >> offset_runs.txt
echo "offset deck: $&nrun runs written"
.endc
.end
