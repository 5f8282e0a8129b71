# pump: matched detector pulses gave net UP charge

**What failed.** With equal UP and DN pulses at vctrl = 0.9 V the first cut of pll_cp delivered net UP
charge: about 12.7 fC at tt (53 ps of the 240 uA setting) and 38 fC at ss_cold (158 ps), with UP making
before it broke and DN breaking before it made (jampll design review, review of the first loop, Q3: single-block runs,
schematic; the pump bench did not measure it then).

**Cause.** Each side's two switch gates came from one gate each, with hold folded in: the UP output switch
from a NAND2 (fast series-NMOS fall), the UP dummy from a NOR2 (slow series-PMOS rise), the DN output from a
NOR2 (slow rise) and the DN dummy from a NAND2 (fast fall), each with unequal rise and fall delays into
loads that differ by 2x (PFET switches are twice as wide). The UP output switch therefore conducted longer
than its input pulse and the DN output switch shorter.

**Fix.** Two stages for every switch gate: NAND2/NOR2 with hold, sized for equal rise and fall delay, then
an inverter sized to its switch-gate load. Balanced inverters alone still left net UP charge of 30 to 50 ps
of the setting over the five corners (`signoff sim signoff/jampll.toml pump`, each corner, schematic, 2026-12-20, before
the trim). The output-gate drivers were then trimmed by simulation: weakening the UP driver's turn-on
brought the net charge within 8 ps but raised the UP gain just above zero to 1.07-1.21 of the setting (same bench, same day); the
kept trim leaves the UP output driver balanced and gives the DN output driver a strong pull-up (turn-on)
and a weak pull-down (turn-off). The pump bench now prints the net charge of
matched 300 ps pulses at P = 4, 5, 6 as ps of the setting (net_charge_ps) and the gain just above and below
zero (gain_up_ratio_p*, gain_dn_ratio_p*) at every corner; the figures after the fix are in the review
table's runs.
