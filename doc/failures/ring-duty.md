# ring: ck's duty cycle moved from 38 % to 60 % over the corners

**What failed.** With the first cut's restorers (an inverter on the ring's rail vtop, a skewed vdda
inverter with a weak pull-up, an output inverter), ck's duty cycle at each corner's 1.2 GHz lock point ran
from 37.9 % (ff_cold) through 46.8 % (tt) to 59.5 % (ss_hot), and clk_out's 38.1 % at ff_cold failed
`no_runt` (40 %) on the real chain (figures of the review of the first loop, finding Q6, schematic).

**Cause.** The ring's nodes swing 0 .. vtop, and vtop at 1.2 GHz sits anywhere from about 0.7 V to 1.1 V
with the corner and the band. The skewed stage read that swing at a threshold fixed by its own P/N ratio,
not at the middle of the swing, so the crossing moved along the slow edges of the ring node. A scratch
deck that fed the first cut's ring core from an ideal current showed the ring node itself near 50 % about
its own mean at tt, ss_hot and ff_cold: the error was the restorer's.

**Fix.** Each restorer now AC-couples its ring node through a MIM (~34 fF) into a slicer inverter whose
input rests, through res_high_po (~41 kohm), at the trip voltage of a replica inverter (input tied to
output). The slicer switches where the node crosses its own mean, whatever vtop is. A NAND with en and an
output inverter (P/N set for equal edges) follow; en low holds ck low as before. A first output stage,
a NOR with not-en (series PFETs), left ck's high phase short at band 7 in a scratch deck (its rising edge
slow); the NAND and inverter replaced it. The ring bench now prints `duty_pct`, ck's duty at the control point nearest
1.2 GHz, from ck's own crossings of vdd/2: see the results below.

Results (`signoff sim signoff/jampll.toml ring --corner C`, schematic, 2026-12-20):
| corner | duty_pct (point nearest 1.2 GHz) | duty over every point of the window |
|---|---|---|
| tt | 50.2 | 48.88 .. 50.51 |
| ss_hot | 49.0 | 47.50 .. 49.23 |
| ss_cold | 48.9 | 48.34 .. 49.50 |
| ff_cold | 51.0 | 49.99 .. 51.92 |
| ff_hot | 48.6 | 45.78 .. 50.11 |
