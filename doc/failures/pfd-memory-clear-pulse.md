# pll_pfd: the missed-edge memory set itself again after its clear pulse

**What failed.** Scratch transient at tt (ref 50 MHz, div 40 MHz, div starting 0.5 ns late): after the
error passed 2 pi, the UP memory flop (mu, a kit dfrtp_1 clocked by ref) was set by a ref edge, was cleared
by the next div edge (mu fell), and then rose again with no clock edge. A memory that
stays set absorbs every div edge and would hold UP on for ever.

**Cause.** The clear pulse (div edge detector: NOR of the inverted div and div delayed by two inverters,
one of them L = 0.5 um) was too short. The flop is cleared while its clock (ref) is high, when its
master latch holds the sampled 1; the pulse cleared the slave but was released before the master had
flipped, so the slave copied the master's 1 back. The kit's Liberty gives a RESET_B minimum pulse width of
0.18 ns at tt and 0.42 ns at ss, -40 C, 1.6 V for sharp edges.

**Fix (then).** The delay in each edge detector became four inverters (three with L = 0.5 um), a longer
clear pulse; the memory then cleared and stayed clear in scratch transients at the five corners (not
kept, so no figures are quoted), and the bench `pfd` of that time (offsets of +-5 ... +-40 % only)
counted no wrong-sign cycle. The kit flops were later replaced by the detector's own flops
(pfd-ss-cold-clear-release.md), and the repaired bench found wrong-sign cycles that the old one stepped
over (pfd-blind-reset-wrong-sign.md).
