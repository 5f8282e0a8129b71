# gate: latched enable arrived after ck rose at 1.9 GHz

**What failed.** First cut of pll_gate: every latch cleared through a NAND/NOR in its output, an extra
inverter made le from the gate latch, and the output NAND took ck straight from the pin while the latches
ran on two inverters' delayed phases. At 1.9 GHz, tt, le rose after the next ck rising edge instead of
within the low phase, so the first enabled gck pulse was cut short of a full high phase (the deck that
showed it was not kept, so its figures are not quoted here). A slow corner would have moved this into a
runt.

**Cause.** Too many slow stages in the low phase: F2's slave and the gate latch in series, series PMOS
in the NOR clear, one more inverter for le, and the gating NAND clocked earlier than the latch it must
wait for.

**Fix.** The clear of L2..L5 became one device that forces the storage node (no fight: each latch's
input is itself cleared; only L1, which sees the asynchronous en, keeps a NOR clear); the spare
inversion moved to the en input so that the gate latch drives le directly; the NAND is clocked by ckd,
the same buffered clock that opens and closes the gate latch. The check that stands is the gate bench,
now driven by the ring itself at its 1.2 GHz lock point (`signoff sim signoff/jampll.toml gate`, every
corner): its enable sweep counts a burst with a pulse missing or cut as a failure (failures = 0).
