# ctrl: a RATIO write in BIAS's last two cycles was not searched for

**What failed.** The review of the drawn ring's landing (finding X15), Icarus run of the RTL: a RATIO
write that reached the sequencer at tmr ≥ BIAS_WAIT_CYCLES − 2 was taken but not applied. SEARCH and
PICK ran at the old ratio, ACQUIRE timed out, and lock came 19 µs after the write, one acquisition used.

**Cause.** BIAS copied RATIO into p only up to two cycles before its end, so that p would stand still
before the divider's release. A relock request is not taken in BIAS, so nothing else applied the write.

**Fix.** BIAS copies RATIO into p in every cycle and ends only when p has stood one cycle at the ratio in
use. A write in BIAS's last cycle so lengthens it by one cycle. The divider is held throughout BIAS, and p
still changes only while it is held.

**Test.** The logic bench's case ratio_write_at_bias_end writes RATIO (N = 24 to 16) so that it reaches
the sequencer in each of BIAS's last four cycles and in SEARCH's first; it moves the write's start until
it lands there. The search before lock must run at N = 16, p must change only with the divider held, and
no acquisition may be tried twice. With the old BIAS the case fails at the write landing in cycle 248.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, model fitted to the extracted ring,
2026-12-22): all five landings pass, lock at most 8.96 µs after the write.
