bias bench: pll_bias currents, temperature flatness, output headroom, start-up from en and from a supply ramp, power
* Four copies of pll_bias, each output loaded as a consumer loads it, through a 0 V ammeter (positive = current
* sunk by the block): ib_cp by the pump's ib diode (pll_cp xpib), ib_ring by the ring's ib diode path (pll_ring
* xrr and xmr, the drawn ring's sizes), ib_div and ib_pfd by a pfet_01v8 diode W = 2 um, L = 1 um (the core
* ties these two to vddd, so the diode is the harder case).
*   xa: supply {vdd}, en high            -> DC currents, power, flatness (op at -40 and 125 C), triode margins
*   xb: supply {vdd}, en steps up at 0.2 us (50 ps edge, 100 ohm source)      -> start-up from en
*   xc: supply ramps 0 -> {vdd} from 0.2 us to 10.2 us, en follows the supply (100 ohm)  -> start-up from ramp
*   xd: output current noise of ib_cp and ib_div
* Start-up of xc is measured from the ramp's END (10.2 us); an output already settled then counts as 0.
* Final values are those at the end of the transient (12.2 us, 12 us after the en step, 2 us after the ramp).
* Each output device's Vds and Vdsat (copy a, the corner's temperature) go to the log as data lines
*   triode out NAME vds V vdsat V
* and benches/bias_post.py (the bench's post) prints margin_NAME_mv = Vds - Vdsat and margin_min_mv. It exits
* with an error when a margin is negative, so the run fails.

.param tstep_en=0.2u tramp0=0.2u tramp1=10.2u tstop=12.2u

* ---- copy a: static, DC figures
vsa vda 0 {vdd}
rena ena vda 100
xa vda 0 ena acp aring adiv apfd pll_bias
vma_cp acpl acp 0
vma_ring aringl aring 0
vma_div adivl adiv 0
vma_pfd apfdl apfd 0
xla1 acpl acpl vda vda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ the pump's own ib diode (pll_cp xpib)
xra2 vda aringr 0 sky130_fd_pr__res_high_po_0p35 l=26.02   $ the ring's xrr
xla2 aringl aringl aringr vda sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ the ring's ib diode xmr
xla3 adivl adivl vda vda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla4 apfdl apfdl vda vda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- copy b: en step with the supply present
vsb vdb 0 {vdd}
venb enbs 0 pulse(0 {vdd} {tstep_en} 50p 50p 1 2)
renb enbs enb 100
xb vdb 0 enb bcp bring bdiv bpfd pll_bias
vmb_cp bcpl bcp 0
vmb_ring bringl bring 0
vmb_div bdivl bdiv 0
vmb_pfd bpfdl bpfd 0
xlb1 bcpl bcpl vdb vdb sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ the pump's own ib diode (pll_cp xpib)
xrb2 vdb bringr 0 sky130_fd_pr__res_high_po_0p35 l=26.02   $ the ring's xrr
xlb2 bringl bringl bringr vdb sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ the ring's ib diode xmr
xlb3 bdivl bdivl vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb4 bpfdl bpfdl vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- copy c: supply ramp 0 -> vdd in 10 us with en high (en follows the supply)
vsc vdc 0 pwl(0 0 {tramp0} 0 {tramp1} {vdd})
renc vdc enc 100
xc vdc 0 enc ccp cring cdiv cpfd pll_bias
vmc_cp ccpl ccp 0
vmc_ring cringl cring 0
vmc_div cdivl cdiv 0
vmc_pfd cpfdl cpfd 0
xlc1 ccpl ccpl vdc vdc sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ the pump's own ib diode (pll_cp xpib)
xrc2 vdc cringr 0 sky130_fd_pr__res_high_po_0p35 l=26.02   $ the ring's xrr
xlc2 cringl cringl cringr vdc sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ the ring's ib diode xmr
xlc3 cdivl cdivl vdc vdc sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc4 cpfdl cpfdl vdc vdc sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- copy d: output noise of ib_cp (and ib_div) into noiseless 1 kohm senses held near a consumer pin's
*      voltage; the block's output resistance is far above 1 kohm, so S_I = S_V / (1 kohm)^2
vsd vdd_d 0 dc {vdd} ac 1
rend end vdd_d 100
xd vdd_d 0 end dcp dring ddiv dpfd pll_bias
rsn_cp dcp dfix 1k noisy=0
rsn_div ddiv dfix 1k noisy=0
vfix dfix 0 0.45
xrd2 vdd_d dringr 0 sky130_fd_pr__res_high_po_0p35 l=26.02   $ the ring's xrr
xld2 dring dring dringr vdd_d sky130_fd_pr__pfet_01v8 w=6 l=2 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ the ring's ib diode xmr
xld4 dpfd dpfd vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trap with a little damping (xmu 0.45): plain trap keeps a slowly decaying error current in the
* capacitances at the output pins after the en step, which read as a false 2-5 % drift for microseconds
.options method=trap xmu=0.45

.control
set num_threads=1
* ---- DC at the corner's own temperature
op
let i_cp = i(vma_cp)*1e6
let i_ring = i(vma_ring)*1e6
let i_div = i(vma_div)*1e6
let i_pfd = i(vma_pfd)*1e6
* power: the supply of copy a, i.e. the block plus the four currents that it sinks through the consumers
let p_mw = -i(vsa)*v(vda)*1e3
let i_off_b = (i(vmb_cp)+i(vmb_ring)+i(vmb_div)+i(vmb_pfd))*1e9
let i_off_vdd = -i(vsb)*1e9
echo "i_cp_ua = $&i_cp"
echo "i_ring_ua = $&i_ring"
echo "i_div_ua = $&i_div"
echo "i_pfd_ua = $&i_pfd"
echo "power_mw = $&p_mw"
echo "off_out_na = $&i_off_b"
echo "off_supply_na = $&i_off_vdd"

* ---- triode margins: Vds and Vdsat of each output device, into the log for bias_post.py
let vds_cp = @m.xa.xocp.msky130_fd_pr__nfet_01v8[vds]
let vdsat_cp = @m.xa.xocp.msky130_fd_pr__nfet_01v8[vdsat]
let vds_ring = @m.xa.xorg.msky130_fd_pr__nfet_01v8[vds]
let vdsat_ring = @m.xa.xorg.msky130_fd_pr__nfet_01v8[vdsat]
let vds_div = @m.xa.xodv.msky130_fd_pr__nfet_01v8[vds]
let vdsat_div = @m.xa.xodv.msky130_fd_pr__nfet_01v8[vdsat]
let vds_pfd = @m.xa.xopf.msky130_fd_pr__nfet_01v8[vds]
let vdsat_pfd = @m.xa.xopf.msky130_fd_pr__nfet_01v8[vdsat]
echo "triode out cp vds $&vds_cp vdsat $&vdsat_cp"
echo "triode out ring vds $&vds_ring vdsat $&vdsat_ring"
echo "triode out div vds $&vds_div vdsat $&vdsat_div"
echo "triode out pfd vds $&vds_pfd vdsat $&vdsat_pfd"

* ---- start-up transients (the corner's temperature), on KLU; the sparse solver is back before .noise
option klu
tran 1n 12.2u 0 2n
option sparse
let fb_cp = i(vmb_cp)[length(time)-1]
let fb_ring = i(vmb_ring)[length(time)-1]
let fb_div = i(vmb_div)[length(time)-1]
let fb_pfd = i(vmb_pfd)[length(time)-1]
let fc_cp = i(vmc_cp)[length(time)-1]
let fc_ring = i(vmc_ring)[length(time)-1]
let fc_div = i(vmc_div)[length(time)-1]
let fc_pfd = i(vmc_pfd)[length(time)-1]
* error of each output against its final value, the worst output at each time point
let eb = max(max(abs(i(vmb_cp)/fb_cp-1), abs(i(vmb_ring)/fb_ring-1)), max(abs(i(vmb_div)/fb_div-1), abs(i(vmb_pfd)/fb_pfd-1)))
let ec = max(max(abs(i(vmc_cp)/fc_cp-1), abs(i(vmc_ring)/fc_ring-1)), max(abs(i(vmc_div)/fc_div-1), abs(i(vmc_pfd)/fc_pfd-1)))
* last time that the worst error is above 2 %
let kb = 0
let kc = 0
let k = 0
while k < length(time)
  if eb[k] > 0.02
    let kb = k
  end
  if ec[k] > 0.02
    let kc = k
  end
  let k = k + 1
end
let tb_us = (time[kb+1] - 0.2e-6)*1e6
let tc_us = (time[kc+1] - 10.2e-6)*1e6
let tc0_us = (time[kc+1] - 0.2e-6)*1e6
let fcc = fc_cp*1e6
let fcd = fc_div*1e6
if tc_us < 0
  let tc_us = 0
end
let tsu = tb_us
if tc_us > tb_us
  let tsu = tc_us
end
echo "startup_en_us = $&tb_us"
echo "startup_ramp_us = $&tc_us"
* for information: the same instant counted from the ramp's start, and the ramp copy's final currents
echo "ramp_settled_from_start_us = $&tc0_us"
echo "ramp_final_cp_ua = $&fcc"
echo "ramp_final_div_ua = $&fcd"
echo "startup_us = $&tsu"

* ---- output current noise at 1 MHz, corner's temperature (sparse solver: KLU breaks .noise)
noise v(dcp) vsd dec 1 1meg 1meg
setplot noise1
let sv_cp = onoise_spectrum^2
set s_svcp = $&sv_cp
noise v(ddiv) vsd dec 1 1meg 1meg
setplot noise2
let sv_div = onoise_spectrum^2
set s_svdiv = $&sv_div
setplot op1
let icp_d = (v(dcp)-v(dfix))/1e3
let idv_d = (v(ddiv)-v(dfix))/1e3
let sn_cp = $s_svcp/1e6/icp_d^2
let sn_div = $s_svdiv/1e6/idv_d^2
let lsn_cp = log10(sn_cp)
let lsn_div = log10(sn_div)
echo "noise_cp_log10_per_hz = $&lsn_cp"
echo "noise_div_log10_per_hz = $&lsn_div"

* ---- flatness: same process and supply, -40 C and 125 C
* this is the deck's last analysis, so the corner's own temperature (set by signoff with .temp) is not needed
* again; any analysis added below must first restore it with option temp=
option temp=-40
op
* keep the -40 C values as strings: the next op opens a new plot
let c_cp = i(vma_cp)
let c_ring = i(vma_ring)
let c_div = i(vma_div)
let c_pfd = i(vma_pfd)
set s_cp = $&c_cp
set s_ring = $&c_ring
set s_div = $&c_div
set s_pfd = $&c_pfd
option temp=125
op
let flat_cp = (i(vma_cp)/$s_cp - 1)*100
let flat_ring = (i(vma_ring)/$s_ring - 1)*100
let flat_div = (i(vma_div)/$s_div - 1)*100
let flat_pfd = (i(vma_pfd)/$s_pfd - 1)*100
echo "flat_cp_pct = $&flat_cp"
echo "flat_ring_pct = $&flat_ring"
echo "flat_div_pct = $&flat_div"
echo "flat_pfd_pct = $&flat_pfd"
let cm40 = $s_cp*1e6
let cp125 = i(vma_cp)*1e6
echo "curve temp -40 i_cp_ua $&cm40"
echo "curve temp 125 i_cp_ua $&cp125"
.endc
.end
