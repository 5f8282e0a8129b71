# pump: preset settling stretched by a mid-rail transmission gate

**What failed.** In `benches/pump.sp` at ss_cold (1.71 V, -40 C) vctrl took 2.5 us and the C2 node
more than the 3 us run to come within 10 mV of vdd/2 after preset; at tt the same run took 1.4 us and
1.9 us. The decay slowed as vctrl approached vdd/2 (time constant about 0.7 us early, 1.5 us late,
where (R_thevenin + R2) C2 gives 0.45 us).

**Cause.** The first cut joined the divider midpoint to vctrl through a transmission gate (so that it
could park the midpoint on the dummy node when released). At vctrl = vdd/2 = 0.855 V and -40 C both of
its devices had V_GS close to V_T (NFET 0.86 V with body effect, PFET 0.86 V), so its resistance grew
to several hundred ohms and kept growing as vctrl reached the middle.

**Fix.** The divider now feeds vctrl directly, and each end of it is a T-switch: two series switches at
full gate drive whose middle node is parked on the dummy node (= vctrl) while preset is low, so the
inner switch has V_DS ~ 0 and leaks nothing into vctrl. At tt the preset settling became 1.12 us at
vctrl and 1.68 us at C2.
