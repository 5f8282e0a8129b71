# logic bench: the reset case read the outputs only twice

**What failed.** The review of the drawn ring's landing (finding X20): the case reset_unknowns read the
18 outputs once in reset and once after it, so an output unknown in between would pass.

**Fix.** The case reads every output at every nanosecond of the 100 ns of reset without a clock, then at
every rising edge of ref and pclk through reset and the 100 reference cycles after its release.
unknown_outputs is the number of distinct output bits unknown in any of those samples.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, 2026-12-22): 362 samples, no unknown bit.
