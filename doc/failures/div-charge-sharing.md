# div: charge sharing onto the stage-1 node of the NAND flip-flop

**What failed.** After the hold fix (div-hold-race.md), benches/div.sp at ss_hot gave wrong
periods for N = 20 and 24 at 0.3 GHz only (counted right from 0.6 to 2.7 GHz). The swallow
flip-flop's output bb fell correctly, then rose again about 0.8 ns later, while its clock was still
high.

**Cause.** In the NAND flip-flop the clock pfet sat at the supply and the two data pfets, in
parallel, next to x. While the clock was high the node between them stayed at vdd; when m fell
after the edge, its pfet joined that node to x (held at 0 V), lifting x by charge sharing to a few
hundred mV. At 125 C the lvt stage-2 nfet then slowly discharged the stage-2 node over the long
(6.7 ns) clock-high phase at 0.3 GHz, and the output flipped.

**Fix.** Clock pfet next to x, data pfets above it (as in the NOR flip-flops), so x is isolated
from the shared node while the clock is high. Checked with a direct ngspice run (ss models,
1.71 V, 125 C, 0.3 GHz, N = 24): div period 24 ck periods.
