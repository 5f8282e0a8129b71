# duty_cycle: the lane clock's duty misses 48 to 52 % under mismatch at every corner

**What failed.** The duty bench reads clk_out's duty at each corner's 1.2 GHz point, one mismatch sample a
run. Its 20 samples a corner put 63 of the 100 runs outside the stretch row's 48 to 52 %. The ring is
extracted, and the gate and the buffer are schematics. Each corner was run with `signoff sim
signoff/jampll.toml duty --corner C` on 2026-12-22.

| corner | duty_pct, 20 samples | mean | sigma | outside | ck's duty | nominal models: ck, clk_out |
|---|---|---|---|---|---|---|
| tt | 45.93 … 51.27 | 48.27 | 1.49 | 8 | 47.59 … 52.33 | 49.76, 48.55 |
| ss_hot | 41.57 … 48.42 | 44.61 | 1.81 | 19 | 44.72 … 50.16 | 47.29, 44.92 |
| ss_cold | 42.54 … 49.31 | 45.40 | 1.81 | 19 | 44.84 … 50.29 | 47.48, 45.74 |
| ff_hot | 44.16 … 50.03 | 46.98 | 1.67 | 15 | 45.85 … 51.59 | not run |
| ff_cold | 48.20 … 52.66 | 50.21 | 1.33 | 2 | 48.91 … 53.33 | not run |

**Cause.** Two effects add up. Neither has been mended.
1. The chain shortens the high phase. ck's own duty sits low at the slow corners, and the gate and
   the buffer take a further 1.2 points off it at tt and 2.4 at ss_hot. Each node was read at
   vdd/2 with the nominal models at the corner's point. At ss_hot the largest share is the gate's
   input inverter (ck to ckb, -1.71 points), then the buffer's first stage (-0.72) and its last stage
   into the lane (-0.47). At tt the stages' shares alternate in sign and no single stage stands out
   (-0.86 from ckb to ckd, +1.01 from ckd to gckb, -1.01 in the last stage). Fed an ideal 50 % clock, the chain was
   balanced (gate-duty.md). The ring's own ck edges are what it now passes on.
2. Mismatch spreads the duty by 1.3 to 1.8 points (sigma), ck's by 1.2 to 1.6. Which devices set the
   spread was not traced. The smallest devices on the path are the restorers' slicers and replica and
   the chain's first stages. The merged units of the extracted ring do not set it.
   `layout/merge_parallel.py` writes a group of units as one device with m = N. The kit's mismatch
   term divides by sqrt(l w mult), so such a device draws the mismatch of a single unit for all N.
   Two tt samples were rerun with mult = N added to every merged transistor. The probe's ck frequency
   moved (1.1536 to 1.1714 GHz, 1.1957 to 1.1903 GHz), but duty_pct moved by 0.02 and 0.09 points
   only (49.75 to 49.77, 45.93 to 45.84).

**Fix.** Not yet made. Only the circuits can mend this, and the bench leaves them unchanged. Two
steps are open:
- Balance the chain's edges on the ring's real ck at the slow corners: the gate's input inverter
  and the buffer's first stage first.
- Narrow the spread with larger slicer and replica devices in the ring's restorers and in the chain's
  first stages, or with a duty corrector. gate-ring-duty.md gives the reasons that no corrector was
  added when the ring's duty was fixed.

Separately, merge_parallel.py should also write mult = N, so that a merged group draws its own
mismatch. That changes the frequency of the samples, not their duty.
