# Offset deck: the charge per cycle read wrong by meas integ and by a loose trtol

**What failed.** The offset deck reads the pump's net charge into pll_lf over one reference cycle, and at
first it took that charge from `meas tran ... integ i(vm) from=... to=...`. At tt without mismatch, at
a static phase of +20 ps, it gave −2.76 fC for the window from 21.5 to 41.5 ns. The trapezoidal integral
of the written record gives +0.090 fC there, and vctrl's step over the run agrees with the record. The
same measure over 21.5 to 23 ns and 23 to 41.5 ns gave −0.094 and −5.78 fC, which do not add up to the
whole window. The deck then had a 300 ps maximum step. With 1 ns the same measure agreed with the
record (0.116 fC both), and on a plain pulse into a resistor, under the same start-up file, it was right.
The cause was not traced.

A looser truncation tolerance also moved the charge. With `trtol` at its default of 7 the charge at
−20 ps read −11.29 fC in place of −14.57 fC (about 10 ps of phase), and with 3 it read −14.13 fC.
With 1, with 0.5, with 1 and a 100 ps maximum step, and with 1 and `reltol=1e-4`, the crossing lay
between 19.5 and 20.0 ps.

**Fix.** The deck reads the charge as the difference of the running integral `integ(i(vm))` at the
window's two ends (`meas ... find ... at=`), which matches the record's integral to 0.001 fC, and it
uses that reading only to place its third phase. The figure is formed from the written records by
`benches/offset_post.py`. The deck keeps `trtol=1`, as the detector deck does, with a 1 ns maximum
step. On tt's sample 16, the worst with 300 ps, that step read 42.04 ps and 1 ns read 41.90 ps,
against 42.02 ps from two further phases placed at the crossing (300 ps step), and the run cost 5.1
CPU-s in place of 4.6. The charge still carries about 0.3 fC of noise, about 1 ps of phase.
