# bias: output current noise far above 1e-16 /Hz at 1 MHz (not met)

**What failed.** The bias bench's .noise (ib_cp into a noiseless 1 kohm sense at 0.45 V) gives
S_I/I^2 at 1 MHz of 10^-12.78 = 1.7e-13 /Hz at tt (signoff sim signoff/jampll.toml bias --corner tt, 2026-12-20) (ib_div: 6.2e-13 /Hz), against the target 1e-16 /Hz.
The spectrum is nearly flat from 100 kHz to 10 MHz (white). Integrated over 1 kHz-100 MHz at tt, the largest
contributors are the thermal (id) noise of the output device itself and of its mirror diode, then M1 and the
lvt PMOS mirrors; each stage of the chain (core, PMOS copy, NMOS diode, output) adds its own.

**Cause.** The target is below the thermal floor of any MOS mirror at 10 uA. For a device of transconductance
efficiency gm/I, S_I/I^2 >= 4kT * gamma * (gm/I) / I; at I = 10 uA and 300 K that is 1.1e-15 * gm/I, so 1e-16
needs gm/I below 0.1 /V (an overdrive of about 20 V). Source degeneration helps only down to about
4kT/(I * V_R): 1e-16 needs V_R = 16 V. The pin headroom (0.26 V at ss, 1.71 V, -40 C with the pfet_01v8
consumer diode) forces a low overdrive, i.e. a high gm/I (estimated 15-20 /V for the 16/8 um output device).

**Fix.** None in this first cut. What can still be gained: a consumer diode of pfet_01v8_lvt gives about 0.5 V
more headroom, which allows 0.3-0.4 V of degeneration or a W/L of 0.5 in the output mirror (about 5x lower
S_I/I^2); the rest has to come from the consumer's own low-pass (the ring's band mirror filtered to 50 kHz,
as planned in the architecture). The jitter budget line for bias noise should be recomputed from the
measured 1.7e-13 /Hz.

**Later: ib_cp from its own cell.** Since ib_cp comes from the corner-compensating cell
(doc/failures/bias-cp-resistor-corner.md), its S_I/I^2 at 1 MHz is 10^-11.82 = 1.5e-12 /Hz at tt and
10^-11.66 to 10^-11.99 over the five corners (`signoff sim signoff/jampll.toml bias`, each corner,
schematic, 2026-12-20), about eight times the old output's. The cell's NFET diode and its copy dominate
(thermal and flicker), raised by the cell's positive current feedback (loop gain about 0.6). ib_ring is
unchanged. The pump's reference is common to its UP and DN units, so in lock, where both are on for the
same reset pulse, this noise reaches the loop only through the units' mismatch; the jitter bench must
still count it.
