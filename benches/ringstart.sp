ringstart bench: the ring's frequency settling from bias_en, with byp released during BIAS
*
* pll_bias feeds pll_ring as in the core (ib_ring; ib_cp into the pump's input diode, here a
* diode-connected pfet_01v8 W = 2 um L = 1 um as in the bias bench; ib_div and ib_pfd to the supply as
* in the core). The controller's BIAS: bias_en, ring_en and byp rise together at ten; byp falls
* BYP_RELEASE_CYCLES reference cycles later (tbyp, set by the model bench from the controller's
* package); the band bits hold the SAR's first trial (band 4, b2 high), every level through 100 ohm with
* 50 ps edges. vctrl is vdd/2 (the pump's preset) through the loop filter's R3 and C3 (pll_lf, its cp
* node held by a source: the preset's own settling is timed by the pump bench).
*
* Case (set by the model bench through .param ramp, with the tran line's stop time): ramp = 0, the
* supply present, bias_en steps at ten; ramp = 1, the supply ramps from 0 to vdd over 10 us, bias_en and
* byp follow it (through 100 ohm). byp falls tbyp after t0. Times are counted from t0: ten (step) or the
* ramp's end (ramp).
*
* The ring runs only for trun before byp's release and the read after it: ring_en rises at
* t0 + tbyp - trun. Until then the ring is stopped under its clamp, which holds the rail at its running
* level, so the bias and the band filter's gate settle as they would with the ring running, and the deck
* takes long steps. trun leaves the ring's start kick on the gate time to decay through byp (about
* 0.33 us) before the release. trun = tbyp starts the ring at t0, as the controller does.
*
* Output: the raw file ringstart.raw with v(ck), v(vdda) and the ring's bias current i(vmib); the model bench's Python
* (model/fit.py, startup_settling) reads the ring's frequency cycle by cycle from ck's rising edges
* and times its settling. No figure is computed in this deck.

.param ramp = 0
.param tbyp = 1u
.param ten = 0.1u
.param trise = 10u
.param tafter = 4u
.param trun = 1u
.param tring = {t0 + tbyp - trun}
.param t0 = {ramp > 0.5 ? trise : ten}
.param vdrop = {ramp > 0.5 ? 0 : vdd}

* supply: present from t = 0 (step), or ramping from 0 to vdd over trise (ramp)
vdda vdda 0 pwl(0 {vdrop} {ramp > 0.5 ? trise : 1n} {vdd})
* controller levels, each through 100 ohm (a flop's output resistance) with 50 ps edges (step) or
* following the supply (ramp): bias_en, byp (high with it, low tbyp after t0) and b2 (band 4, the
* SAR's first trial); ring_en steps at tring
.param ta = {ramp > 0.5 ? 0 : ten}
.param tb = {ramp > 0.5 ? trise : ten + 50p}
ven ens 0 pwl(0 0 {ta} 0 {tb} {vdd})
ren ens enr 100
vrg rgs 0 pwl(0 0 {tring} 0 {tring + 50p} {vdd})
rrg rgs rgr 100
vbyp byps 0 pwl(0 0 {ta} 0 {tb} {vdd} {t0 + tbyp} {vdd} {t0 + tbyp + 50p} 0)
rbyp byps bypr 100
vb2 b2s 0 pwl(0 0 {ta} 0 {tb} {vdd})
rb2 b2s b2r 100
rb1 0 b1r 100
rb0 0 b0r 100

xbias vdda 0 enr ibcp ibbias vdda vdda pll_bias
* ammeter of the ring's bias current (0 V)
vmib ibbias ibring 0
xlcp ibcp ibcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcp cp 0 {vdd/2}
xlf cp vco 0 pll_lf
xring vdda 0 rgr vco b0r b1r b2r ibring ck ph1 ph2 bypr pll_ring
* ck: the divider's first TSPC stage and the clock gate, 10 fF, plus 5 fF of wire; ph1, ph2 5 fF each
cck ck 0 15f
cph1 ph1 0 5f
cph2 ph2 0 5f
cw_ibrg ibring 0 10f
cw_vco vco 0 10f

.options method=trap klu

.control
set num_threads=1
save v(ck) v(vdda) i(vmib)
tran 20p 4.1u 0 20p
write ringstart.raw v(ck) v(vdda) i(vmib)
.endc
.end
