# pump: ratio units B and C nearly off at ss_cold

**What failed.** `benches/pump.sp` at ss_cold (1.71 V, -40 C) gave window_error_pct = 29.6: the UP
current was 164 uA at P = 5 and 170 uA at P = 6 instead of 200 and 240 uA, flat over the window, while
group A (160 uA, P = 4) and every DN setting were within 3.5 %.

**Cause.** The mirror gate of each switchable UP group (p0, p1) reached the 10 uA diode node `ib`
through a lone PFET pass device. `ib` sits one PFET V_GS (about 1.0 V at ss_cold) below vdda, i.e. at
about 0.7 V, so the pass PFET (gate at 0 V) had V_SG of 0.7 V, below its threshold at ss_cold. Its
sub-threshold current lost against the leakage of the off clamp PFET to vdda, and the group gate
settled between ib and vdda.

**Fix.** Each pass device is now a transmission gate (an NFET with gate p, in parallel with the PFET
with gate p-bar), for the PFET groups and the NFET groups alike.
