# bias: false slow settling of the output currents under plain trap

**What failed.** The bias bench at ff_cold printed startup_en_us = 2.23 (limit 1 us): after the en step the
ib_div current crept from 10.8 to 10.25 uA and ib_cp from 11.69 to 11.91 uA over several microseconds.

**Cause.** A numerical artefact, not the circuit. Every node of the stepped copy matched the static copy to a
few microvolts from 0.5 us on, while the ammeter currents still drifted; the same deck with method=gear, or
with trap and xmu = 0.45, settles to the operating-point currents (11.91 and 10.25 uA) by 0.5 us. Plain trap
keeps an undamped error current in the capacitances at the output pins after the 50 ps edge.

**Fix.** The bench keeps trap with a little damping: `.options method=trap xmu=0.45`. startup_us at ff_cold is
then 0.145 us.
