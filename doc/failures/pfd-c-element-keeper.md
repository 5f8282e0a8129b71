# pll_pfd: the reset C-element's keeper held the reset at mid-rail

**What failed.** A scratch transient at tt (a deck not kept, so its figures are not quoted; ref and div
in phase): with the reset C-element on yu, yd (series pFET pair at L = 0.5 um pulling c up, series nFET
pair pulling it down) and a weak cross-coupled keeper (inverter plus a W = 0.42 um, L = 2 um feedback
pair), c stopped well below the keeper inverter's threshold, UP and DN both stayed on for the whole run,
and no width could be measured.

**Cause.** A ratio fight: the long-L series pFET pair was weaker than the keeper's long-L nFET, so c
never crossed the keeper inverter's threshold. With the keeper removed, the same C-element gave an
overlap far above 300 ps at tt: a series pFET pair at long L is far too slow and is slowest at ss, -40 C.

**Fix.** The C-element takes ua = qu and da = qd and pulls its output cb low through a series nFET pair,
then one inverter drives c; there is no keeper. cb floats high only while one flop is set, and its pFET
side leaks more than its nFET pair. A half keeper (pFET gated by c) was also tried; it lengthened the
overlap at ss_hot, so it was left out. The bench's saturated runs, in which cb floats for the whole run
(up to 0.86 us at +-0.5 %), show no false reset at any corner (bench `pfd`, pfd-reset-margin.md).
