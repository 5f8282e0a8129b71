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
of the setting over the five corners (pump bench, matched pulses; schematic, 2026-12-20, the runs before
the trim), because a PFET switch turns on only once its gate has fallen a threshold below its source, late
in the edge, and an NFET switch late in its rise. The two output-gate drivers are therefore trimmed: the UP
driver's pull-down (turn-on) weakened and its pull-up (turn-off) strengthened, the DN driver's pull-up
(turn-on) strengthened and its pull-down (turn-off) weakened. The pump bench now prints the net charge of
matched 300 ps pulses at P = 4, 5, 6 as ps of the setting (net_charge_ps) and the gain just above and below
zero (gain_up_ratio_p*, gain_dn_ratio_p*) at every corner; the figures after the fix are in the review
table's runs.
