# pump: preset level off vdd/2 by up to 14 mV

**What failed.** In `benches/pump.sp` at tt the preset divider settled vctrl at 0.886 V, 14 mV below
vdd/2, outside the 10 mV band that preset_settle_ns measures, so the figure never settled. With the
switch widths first matched at tt (PFET 34 um, NFET 8 um) the level was 0.8997 V at tt but 8 mV off at
ss_cold (0.847 V for 0.855 V) and ff_hot (0.953 V for 0.945 V), which stretched the settling to 2.7 us.

**Cause.** The divider is vdda - PFET switch - 2 kohm - vctrl - 2 kohm - NFET switch - vss. The two
switch resistances (about 100 ohm each) are not equal, and their ratio moves with process, supply and
temperature; 50 ohm of difference over 4 kohm is 11 mV.

**Fix.** PFET W set so that its drop equals the NFET's at tt, then both switches doubled (68 um and
16 um, about 50 ohm each) so that the corner spread halves.

Later, when the divider was changed to T-switches at full gate drive (see pump-preset-tgate.md), the
widths became PFET 90 um and NFET 20 um (4.5 : 1, two in series at each end): the level is 0.9006 V at
tt in `benches/pump.sp`.
