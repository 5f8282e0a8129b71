# pll_pfd: the reset C-element's keeper held the reset at 0.5 V

**What failed.** Scratch transient at tt (a scratch deck q.sp, not kept, ref and div in phase): with the reset
C-element on yu, yd (series pFET pair at L = 0.5 um pulling c up, series nFET pair pulling it down) and a
weak cross-coupled keeper (inverter plus a W = 0.42 um, L = 2 um feedback pair), c rose only to 0.5 V,
UP and DN both stayed on for the whole run, and no width could be measured.

**Cause.** A ratio fight: the long-L series pFET pair was weaker than the keeper's long-L nFET, so c
never crossed the keeper inverter's threshold. With the keeper removed, the same C-element gave a
657 ps overlap at tt: a series pFET pair at long L is far too slow and is slowest at ss, -40 C.

**Fix.** The C-element takes ua = qu and da = qd and pulls its output cb low through a series nFET pair
(L = 0.18 um), then one inverter drives c; there is no keeper. cb floats high only while one flop is set,
and its pFET side leaks more than its nFET pair: in a 2 us run at ff_hot with div stopped (a
scratch deck h.sp, not kept) cb stayed at 1.87 V or more. A half keeper (pFET gated by c, W = 0.42 um, L = 1 or
4 um) was also simulated: it added 37 ps (L = 1) and 100 ps (L = 4, its gate on c) at ss_hot, so it was
left out.
