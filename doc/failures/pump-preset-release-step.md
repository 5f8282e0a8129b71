# pump: vctrl stepped up when the preset was released

**What failed.** In the loop bench's whole run at tt (`signoff sim signoff/jampll.toml loop --corner tt`,
2026-12-22) vctrl stepped from 0.9006 to 0.9448 V within about 1.5 ns of CLOSE, where hold, pfd_rst and the
pump's preset fall together, 3 ns before the first compared edge. The model started from the level before
the step.

**Cause.** The preset is a switched divider of two 2.2 kohm halves. The top half's PFET switches (w = 90)
took their gate, presetb, from an inverter of w = 2 / 1 that drives about 0.3 pF, while the bottom half's
NFET switches took preset directly. At the release the NFETs opened at once and presetb needed about
1.25 ns to rise, so for about 0.75 ns the top half alone pulled vctrl up (about 0.4 mA, or 0.28 pC on C1).
A trace of the same loop deck to 0.58 us, with the pump's inner nodes saved, showed ub leaving 0.03 V at once
while ua stayed near 1.77 V until about 1.0 to 1.25 ns after CLOSE. The PFETs' larger junctions and
channel charge, dumped into ua, add a smaller part of the same sign.

**Fix.** presetb now comes from an inverter of w = 20 / 10, which raises the PFETs' gates in about 0.1 ns.
The NFETs' gates (and the park switches' PFETs) come from a second inverter after presetb (w = 6 / 1.5). Its
weak pull-down lets the bottom half open a little after the top half, so the charge that ub draws meets the
PFETs' larger charge into ua.

The pump bench now has a release run. The pump is on the real pll_lf, settled under the preset at
vdd/2, and preset and hold fall together through the bench's 100 ohm sources with UP and DN off.
preset_release_step_mv is vctrl 20 ns after the release less vctrl 1 ns before it.
(`signoff sim signoff/jampll.toml pump --corner C`, schematic, 2026-12-22; "before" is the new bench on
the previous pll_cp):

| corner | before (mV) | after (mV) | preset_drive_ma before | after |
|---|---|---|---|---|
| tt | 17.88 | 0.27 | 0.731 | 0.784 |
| ss_hot | 19.47 | −0.17 | 0.581 | 0.624 |
| ss_cold | 16.07 | −0.61 | 0.640 | 0.693 |
| ff_cold | 16.75 | 0.10 | 0.916 | 0.984 |
| ff_hot | 22.13 | 1.16 | 0.829 | 0.886 |

The trim balances the two halves' charge exactly only near tt, so up to about 1.2 mV is left at the
corners. The preset drive's peak is 7 to 8 % higher because the top half now turns on in about 0.1 ns, before
the filter has moved. The settling figures are the same within 0.6 ns.

In the loop bench's whole run at tt after the fix (`signoff sim signoff/jampll.toml loop --corner tt`,
2026-12-22), vctrl moves from 0.9006 to 0.9018 V after CLOSE and stays there until the first compared edge.
Against the whole run at tt before the fix (the bench that times its reference with stop and resume,
2026-12-22), model_agreement fell from 10.23 to 4.098 %, because the model starts from vctrl before CLOSE.
The residual moved from 0.123 to 0.1146 %, the spur from −81.8 to −81.67 dBc, and the power stayed at
3.824 mW.
