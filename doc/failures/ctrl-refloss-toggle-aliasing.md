# ctrl: refloss read a running reference as lost wherever div was far from ref

**What failed.** The review of the drawn ring's landing (finding X12) swept div over 10 to 160 MHz in
Icarus with ±20 ps of jitter. With the loop closed refloss set its override (hold) falsely at 11.2 to
14.2, 20.1 to 33.3 and 100.1 to 160 MHz, and ref_lost at 11.6 to 13.6, 21.5 to 29.9 and 150 to 160 MHz;
with the loop open ref_lost rose at 12.4 to 12.6 and 24.3 to 25.8 MHz. A ring below 2/3 of its target
therefore never counted a failed acquisition: the note "The logic bench's override of an unreachable band
no longer ends in CAL_FAIL" shows ACQUIRE going back to CLOSE 64 times in 45 µs. In silicon the part hangs.

**Cause.** refloss sampled a flop that ref toggles, on div's falling edge only. A toggle seen through a
sampler that runs below 2/3 of its rate, or above twice it, aliases: several samples in a row read the
same level while the reference runs, and the miss count reached the override's threshold of 2.

**Fix.** The reference domain counts its cycles in a 3-bit Gray code, and refloss samples that count on
both edges of div, through two flops on each. A miss is a sample equal to the one before. Only one bit of
the count changes at a time, so a sample reads the old or the new count and a running reference changes
it every 20 ns. With 2 f_div / f_ref samples a reference cycle, a running reference leaves at most
⌈2 f_div / f_ref⌉ − 1 misses in a row, one more with a late capture: 7 at 156 MHz (2.5 GHz / 16). Two
samples 8 counts apart would alias, which needs div below about 3.6 MHz. So hold and ref_lost follow 8
misses (REFLOSS_MISSES) in every state, and no divider from 3.6 to 175 MHz can raise them while the
reference runs. In LOCKED the
lock windows keep div within a few per cent of ref, so hold follows 4 misses there
(REFLOSS_LOCKED_MISSES); that holds for any div below 1.5 × ref. While the sequencer holds the divider,
div_rstn clears refloss's miss count, and the first two falling edges after the restart count nothing,
because the samples from before the hold are stale. On one edge of div only, 5 misses would be needed and
the flag would come after 8 div cycles, 9 with a late capture.

The Gray bits must arrive within a fraction of div's half period of each other. The bound is in
`doc/flow-constraints.md`.

**Test.** The logic bench's cases refloss_div_sweep_open (the sequencer searching) and
refloss_div_sweep_closed (band override: ACQUIRE, and LOCKED near 50 MHz) drive div as a clock with
±20 ps on every edge, and put every other Gray code back by one sample in the first flop that takes it,
as a flop that resolved late would. At each point they check that neither hold nor ref_lost rose with
the reference running, then stop the reference and check the flag within 8 div cycles. The bound on
misses above changes only where 2 f_div / f_ref crosses an integer, every 25 MHz, so a failing band would
fill a 25 MHz interval or sit at one of its ends. The points are therefore 10 to 160 MHz in steps of
5 MHz, 0.1 MHz either side of each multiple of 25 MHz, 12 MHz (band 0 at 0 V at ff_hot, N = 24) and
156.25 MHz, 45 in all.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, model fitted to the extracted ring,
2026-12-22). Both sweeps: no false hold or flag, at most 7 misses in a row with the reference running,
the flag 6 to 7 div cycles after the last reference edge, about 3,300 late captures each. The case
band_override_unreachable reaches CAL_FAIL in 11.3 µs with no false flag.

**vctrl before hold.** With the reference stopped the detector's missed-edge memory keeps DN on from the
first missing reference edge until hold. In LOCKED hold comes 4 to 5 div cycles after the last reference
edge, so DN runs for at most 4 div cycles, about 80 ns. At N = 24 that is 254 µA (the pump deck's
largest current at P = 6, tt) × 80 ns ÷ 93.7 pF (C1 + C2 + C3 as fitted at tt) = 217 mV. The model reads
159 to 212 mV in the three stops from LOCKED (ring slowing as vctrl falls included). In ACQUIRE, where
hold waits for 8 misses, the model reads up to 371 mV. The smallest lock margin from vlo or vhi is
195 mV (ring deck, extracted ring, five corners, CI pre-run of ed16fc5). A loss in LOCKED can so leave
vctrl up to about 20 mV past a comparator's threshold. That asks for a new search only if vlo or vhi
reads true for 32 reference cycles in a row after the return. In every stop case of the logic bench (tt)
the relock went through CLOSE with the codes kept, 2.1 to 2.2 µs after the return. The bench runs at tt
only, so the corner of the smallest margin is not simulated.
