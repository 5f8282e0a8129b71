# gate: latched enable arrived after ck rose at 1.9 GHz

**What failed.** First cut of pll_gate: every latch cleared through a NAND/NOR in its output, an extra
inverter made le from the gate latch, and the output NAND took ck straight from the pin while the latches
ran on two inverters' delayed phases. In a scratch deck at 1.9 GHz, tt (a scratch deck quick.sp, not kept, one
enable), le rose 316 ps after ck fell, 53 ps after the next ck rising edge (half period 263 ps), so the
first enabled gck pulse was 226 ps (86 % of a half period) instead of a full high phase. A slow corner
would have moved this into a runt.

**Cause.** Too many slow stages in the low phase: F2's slave and the gate latch in series, series PMOS
in the NOR clear, one more inverter for le, and the gating NAND clocked earlier than the latch it must
wait for.

**Fix.** The clear of L2..L5 became one device that forces the storage node (no fight: each latch's
input is itself cleared; only L1, which sees the asynchronous en, keeps a NOR clear); the spare
inversion moved to the en input so that the gate latch drives le directly; the NAND is clocked by ckd,
the same buffered clock that opens and closes the gate latch. Afterwards le settles about 170 ps after
ck falls at tt, and the gate bench at 1.9 GHz (scratch copy of benches/gate.sp) prints
min_pulse_pct = 49.3 at tt and 47.6 at ss_cold, failures = 0.
