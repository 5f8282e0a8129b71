# pll_pfd: at ss_cold the UP/DN clear is too short and UP sticks on

**What failed.** Bench `pfd` through signoff at ss_cold (after the AOI21 change in pfd-reset-overlap.md):
reset_ps = 770 and gain_err_pct = 412; the transfer curve reads net 10249 ps at a 2 ns offset, 4916 at
4 ns, 18987 at 6 ns and 20000 at 8 ns (expected about 2000-8000). wrong_sign_cycles is still 0 there.
tt (222.5 ps), ss_hot (326 ps) and ff_cold (160 ps) are clean.

**Cause (probable, not yet confirmed by a probe run).** The clear of the two kit dfrtp_1 flops is
self-timed: RESET_B is released as soon as one Q falls. With the single fast AOI21 the low time of
RESET_B is only the clear-to-Q time plus one gate, shorter at ss_cold than the kit's RESET_B minimum
pulse width (Liberty: 0.42 ns at ss, -40 C, 1.6 V for a sharp edge), so a master latch keeps its 1 and Q
returns: UP stays on or pulses twice.

**Fix (to do).** Make the AOI21 asymmetric: keep the fast pull-down (it sets the overlap) and slow the
pull-up (long-L PFETs, or a delay only on the release), so RESET_B stays low longer without widening
the UP/DN overlap. Then rerun `pfd` at all five corners.
