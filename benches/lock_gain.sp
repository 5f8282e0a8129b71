lock gain bench: charge per cycle of pll_pfd and pll_cp against phase near balance

.param tref = 20n
.param tdr = 2n
.param tdd = 2n
.param p0f = 0
.param p1f = 1
.param vlock = {0.514*vdd}   $ midway between the comparators' thresholds, 0.306 vdd and 0.722 vdd

* supplies, one of them for the controller's level cells
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vctl vctl 0 {vdd}

* reference and divided clock, 100 ps edges through kit buffer cells
vref rs 0 pulse(0 {vdd} {tdr} 100p 100p {tref/2-100p} {tref})
xbref rs 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
vdiv ds 0 pulse(0 {vdd} {tdd} 100p 100p {tref/2-100p} {tref})
xbdiv ds 0 0 vddd vddd div sky130_fd_sc_hd__buf_1

* controller levels through kit buffer cells (pfd_rst falls at 1 ns, hold and preset low)
vrst rst_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
vben ben_in 0 {vdd}
vp0 p0_in 0 {p0f*vdd}
vp1 p1_in 0 {p1f*vdd}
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
let ncyc = 6
let nread = 3
let offsets = vector(5)
let offsets[0] = 0
let offsets[1] = -15e-12
let offsets[2] = 15e-12
let offsets[3] = -30e-12
let offsets[4] = 30e-12
let phs = vector(7)
let qs = vector(7)
let nall = 0
echo "lock_gain_runs 1" > lock_gain_runs.txt

* run each ratio's static phases (div source edge minus ref source edge) from a cleared detector
foreach pu 6 5 4
  let pf = $pu - 4
  let b1 = 0
  if pf > 1
    let b1 = 1
  end
  let b0 = pf - 2 * b1
  alterparam p0f = $&b0
  alterparam p1f = $&b1
  let setting = $pu * 40e-6

* bracket the balance. The buffers put div's pin 66 to 132 ps behind its source over the corners, and the
* pins balance within 120 ps of zero.
  let phs[0] = -300e-12
  let phs[1] = 200e-12
  let nrun = 0
  while nrun < 7

* place the later phases about the balance that the runs so far give, from the tightest pair of opposite
* charge. The figures are formed from the written records, never from this estimate.
    if nrun > 1
      let best = 1
      let est = phs[0] - qs[0] * (phs[1] - phs[0]) / (qs[1] - qs[0])
      let ii = 0
      while ii < nrun
        let jj = 0
        while jj < nrun
          if qs[ii] < 0
            if qs[jj] > 0
              let span = abs(phs[jj] - phs[ii])
              if span < best
                let best = span
                let est = phs[ii] - qs[ii] * (phs[jj] - phs[ii]) / (qs[jj] - qs[ii])
              end
            end
          end
          let jj = jj + 1
        end
        let ii = ii + 1
      end
      let phs[nrun] = max(min(est + offsets[nrun - 2], 1e-9), -1e-9)
    end
    let ph = phs[nrun]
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
    let from = tstop - nread * tp - 0.5e-9
    let to = tstop - 0.5e-9
    tran 2p $&tstop 0 1n

* read the charge from the running integral, because meas integ gave wrong charges in the offset deck
    let running = integ(i(vm))
    meas tran qfrom find running at=$&from
    meas tran qto find running at=$&to
    let qs[nrun] = (qto - qfrom) / nread
    let vh = v(vddd)[1]
    wrdata lock_gain_run_$&nall i(vm) v(ref) v(div) v(vctrl)
    echo "run lock_gain_run_$&nall p $pu tref $&tp tstop $&tstop vdd $&vh icp $&setting" >> lock_gain_runs.txt
    destroy all
    let nrun = nrun + 1
    let nall = nall + 1
  end
end
echo "end $&nall" >> lock_gain_runs.txt
echo "lock gain deck: $&nall runs written"
.endc
.end
