# div: hold race into the swallow flip-flop

**What failed.** benches/div.sp at ss_hot (first cut): N = 24 at 0.6 GHz gave 2 wrong periods
(div period 16 instead of 24): the second 2/3 cell never swallowed. The swallow state b rose only to
about 0.1 V; its stage-2 node stopped half-way (0.93 V).

**Cause.** The swallow flip-flop computed b+ = NOR(mb, pb), with mb = NOT m taken from the m flip-flop
on the same clock. At the edge where b must rise, m falls in one stage (clock nfet, precharged
stage-2 node already high), so mb rose and pulled the swallow flip-flop's stage-1 node x down
before its stage 2 had finished discharging: a hold violation of the TSPC flip-flop, worst where
the nfets are slowest (ss, 125 C).

**Fix.** Store b inverted: bb+ = NAND(m, p), b = NOT bb. m now enters the flip-flop directly; a
falling m only turns an nfet off, which cannot disturb x during the evaluate phase. Rule written in
the header of circuits/pll_div.spice: no one-stage falling output reaches a same-clock flip-flop's
pull-down through an inverter.
