# pump: ib pin only 0.35 V above vss at ss_cold

**What failed.** The operating point of `benches/pump.sp` at ss_cold (1.71 V, -40 C) put the `ib` pin
at 0.354 V (0.536 V at tt). pll_bias sinks the 10 uA out of this pin with an NFET mirror drain, which
then has only 0.35 V of V_DS: close to the edge of saturation for a long-channel mirror.

**Cause.** The pump's 10 uA reference is a diode-connected PFET from vdda (W 10 um, L 2 um). At
ss_cold its threshold is high and its overdrive at 10 uA was about 0.3 V, so V_SG reached 1.36 V of the
1.71 V supply.

**Fix.** The PFET mirror finger (the diode, its copies and every UP source finger) widened to 20 um at
the same L: ib is now 0.417 V at ss_cold. The rest is the threshold itself; pll_bias's output must stay
saturated at 0.4 V (or the finger must become lvt, which the next cut can weigh against leakage).
