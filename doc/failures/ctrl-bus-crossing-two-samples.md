# ctrl: the register buses crossed by "two samples agree"

**What failed.** The review of the drawn ring's landing (finding X20): the 9-bit configuration bus (pclk
to ref) and the 8-bit status bus (band, state and cal_fail, ref to pclk) were each taken when two
samples in a row agreed. That rejects a torn word only while the source changes less than once per two
cycles of the receiving clock. Back-to-back APB writes change the configuration every 2 pclk cycles, which
needs pclk below ref, while the state can change in successive reference cycles, which needs pclk above
twice ref. No pclk met both.

**Fix.** Both buses cross by request and acknowledge (`rtl/jampll_handshake.sv`). The source holds the
word from the toggle of its request until the acknowledge returns, and the destination reads it two of
its own cycles after the request toggled. pclk may then run at any frequency. The register block keeps a
write and a relock request pending until the next hand-over, so writes that arrive within one round
trip take effect together. The sequencer takes a hand-over as a register write, and a change of ratio or
override, or CTRL's relock bit, as a relock request, as before.

**Cost.** A write reaches the sequencer one pclk cycle and 3 to 4 reference cycles after its access, as
before plus one pclk cycle, and up to one round trip later when it follows another write closely. In the
logic bench (pclk 76.9 MHz) the CTRL write that follows the RATIO write lands about 4 reference cycles
later than before, so lock from the CTRL write reads 12.20 to 12.22 µs, where it read 12.14 to 12.16 µs.
The sequence from bias_en to lock is unchanged.
