# ctrl: a reference loss during the search corrupted its count

**What failed.** The review of the drawn ring's landing (finding X16), Icarus run of the RTL: a 2 µs
reference stop in the search's second trial ended the search at band 1 instead of 3, CHECK passed band
2, and lock came 18 µs after the reference returned.

**Cause.** The sequencer stops with the reference, but the divider does not, so a count window that
spans a stop counts the stop's divider edges. In SEARCH and PICK the sequencer ignored refloss's latch.

**Fix.** A loss that the sequencer sees in SEARCH or PICK starts the search again from PRESET. refloss's
latch now reaches the sequencer on ref's falling edge, as lockdet's count does. After a stop both
synchronisers resume together, so the sequencer sees the loss no later than the first count that spans
the stop, whichever level ref stopped at. Counts taken in the two cycles before that are the ones from
before the stop, so a PICK that ends there keeps its verdict and goes on to CLOSE with its band. A search
entered with a latch left from before a divider hold (PRESET, BIAS) first waits, with the divider
running, until refloss has cleared it.

A stop shorter than the flag's 8 misses (about 4 div cycles) is not flagged. It can add up to 5 divider
edges to a count, which matters only where that moves a SAR decision or the verdict.

**Test.** The logic bench's case ref_stop_in_search locks at N = 24, asks for a relock, and stops the
reference for 2 µs at six points: the first trial's settling, the second trial's count, the last cycles of
the third, PICK's first count, and its second count four cycles and one cycle before its end. The first
five must start the search again from PRESET, the last must keep the verdict, and the last search must
pick the band of the first and lock within 15 µs of the reference's return. With the loss ignored in
SEARCH the case fails at the first stop.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, model fitted to the extracted ring,
2026-12-22): band 5 as in the first search, lock 2.2 µs after the last return, ref_lost 6 div cycles after
the last reference edge at every stop.
