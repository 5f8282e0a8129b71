# loop: the first correction's sign read over five cycles of a start with a frequency error

**What failed.** At ff_cold the loop bench stopped after its whole transistor run from the preset start:
"the first correction has the wrong sign (start 1.940 ns, vctrl moved -148.9 mV over 5 cycles)", so the
lock rows got no figure there (`signoff run signoff/jampll.toml`, loop bench at ff_cold, CI pre-run on a
clone of this tree, schematic, 2026-12-20). The loop itself locked: its saved phase errors read
+1.94, +0.79, -0.32, -1.20, -1.84 ns over the first five compared cycles and a residual of 0.038 % over
the last 20.

**Cause.** The check was written for a start in lock with a phase step alone, where vctrl must move the
way that shrinks the step for several cycles. From the preset start the ring also runs off frequency
(45.7 MHz fast at ff_cold, band 1): the first cycle's UP pulse raises vctrl (the reference is early), and
then the frequency error carries the divider's edge past the reference within three cycles, so DN
pulses pull vctrl down, which is the right correction of a fast ring.

**Fix.** From the preset start the sign is read over the first compared cycle's own pulse (vctrl from
1 ns before its reference edge to 1 ns after the later of its two edges); the two-run form's transistor
run, started in lock with a phase step, keeps the five-cycle reading. Known-answer tests in
tests/test_pll.py (a rise over the first pulse followed by a fall passes from the preset start and
fails in lock). The same run's saved waveforms, read again with the new check: +61.1 mV over the first
pulse at ff_cold, and the check passes at all five corners.
