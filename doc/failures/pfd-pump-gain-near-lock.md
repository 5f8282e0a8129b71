# pll_pfd and pll_cp: the loop's gain at lock was 1.3 to 1.7 times the pump's setting

**What failed.** The model bench sized the loop with the detector's transfer, a slope fitted over ±0.8
reference periods, which is close to the pump's current. The loop is linearised at lock, though, where
what counts is the slope of the pump's charge per reference cycle against phase at the balance point.
The lock gain deck (`benches/lock_gain.sp`, pll_pfd driving pll_cp fed by pll_bias into pll_lf, ref and div
through kit buffers) read that slope at 1.34 to 1.72 times the setting of 10 µA × N on the first-cut
detector. With it the model bench missed two rows at ss_cold, and met phase_margin at tt by 0.07°
(`signoff sim signoff/jampll.toml model`, 2026-12-23, commit 3e4a748):

| corner | lock gain over the setting, N = 16 / 20 / 24 | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| ss_cold | 1.72 / 1.71 / 1.71 | 3.61 (missed) | 38.6 (missed, N = 24, band 5) |
| tt | 1.60 / 1.60 / 1.60 | 2.89 | 45.07 (N = 20, band 4) |

The deck run alone at the other corners gave 1.34 to 1.36 at ss_hot, 1.46 to 1.48 at ff_hot and 1.61 to
1.62 at ff_cold.

**Cause.** The charge of a pump pulse grows faster than its width until the pulse is about 300 ps long
at tt. As an UP pulse starts, the dummy PFETs of each UP unit let go about 40 ps before the output PFETs
take over, so the units' common source node, the drain of the long-channel source, rises about 110 mV. Once
the output conducts, that node empties into vctrl over some 200 ps: the UP current peaked at 445 µA and was
still 325 µA 220 ps after turn-on, against 253 µA of DC current (tt, 240 µA setting, vctrl held at
vdd/2). At lock both UP and DN are on for the detector's reset, which was 160 to 275 ps. A further ps of
phase then adds the current at the end of a half-emptied pulse, not the DC current. Fed with ideal
complementary pulses of equal start, the pump alone gave a slope of 1.58 times the setting for an overlap
of 150 ps, 1.23 for 200 ps, 1.09 for 300 ps and 1.06 for 400 ps and more.

These figures and those of the attempts below come from decks of the detector and pump with vctrl held
at vdd/2 through 10 ohm and each unit's output current on its own ammeter, run at the corners while the
repair was made. Those decks are not kept. The lock gain deck gives the figures that the repair is
judged by.

**Tried.**
1. The UP switch drive skewed to make before it breaks (strong NFET and weak PFET in both stage-2 drivers,
   a strong NOR2 pull-up and a weak NAND2 pull-down in stage 1), with the first-cut reset. The source node
   then dipped 28 mV in place of rising 110 mV, but the slope fell only from 1.68 to 1.22 at tt, because
   the current still changed through the pulse: it rose from 166 to 250 µA as the node recovered.
2. That drive with the reset of the fix below. The gain at lock was 0.95 to 1.07 times the setting at the
   five corners. During acquisition, though, the dummy node drifted up to 0.36 V above vctrl in long DN
   pulses, since its buffer cannot sink the UP current that fast, and making before breaking joined its
   1 pF to vctrl at every UP turn-on. The charge per ns of phase far from lock fell from 247 to 229 µA at
   ff_hot, and the loop bench on that tree (`signoff sim signoff/jampll.toml loop`, five corners) read
   model_agreement at 8.8 % at tt and 11.9 % at ff_hot, from 2.2 to 5.6 % before. It was not kept.

**Fix.** Two inverters of L = 0.4 µm between the reset's C-element and c's driver lengthen the reset to
332 ps (ff_cold) to 580 ps (ss_hot), so that the pump has settled before a pulse ends. The pump is as it
was. `signoff sim signoff/jampll.toml model` at the five corners (2026-12-23, commit 98c96eb):

| corner | lock gain over the setting, N = 16 / 20 / 24 | over the DC current, N = 24 | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|---|---|
| tt | 1.023 / 1.033 / 1.034 | 0.982 | 1.556 | 1.992 | 48.53 |
| ss_hot | 0.987 / 0.988 / 0.992 | 1.005 | 1.626 | 1.790 | 50.45 |
| ss_cold | 0.993 / 1.006 / 1.022 | 1.006 | 1.817 | 2.392 | 48.77 |
| ff_hot | 1.025 / 1.016 / 1.014 | 0.980 | 1.570 | 1.636 | 49.97 |
| ff_cold | 1.032 / 1.031 / 1.040 | 1.002 | 1.551 | 2.107 | 46.26 |

The detector bench (`signoff sim signoff/jampll.toml pfd`, five corners) still counts no wrong-sign
cycle, and reads reset_ps of 435.7 (tt), 579.8 (ss_hot), 548.1 (ss_cold), 378.7 (ff_hot) and 331.7
(ff_cold). The offset bench without mismatch (`--samples 0`) reads the static phase error at −9.8 (tt),
−28.7 (ss_hot), −31.9 (ss_cold), +3.0 (ff_hot) and +7.0 ps (ff_cold), and its charge per ps near lock at
0.96 to 1.01 times the setting, where it read 1.20 to 1.92 before.

The loop bench (`signoff sim signoff/jampll.toml loop`, five corners, 2026-12-23, commit cd9350d, the same
circuits) met every row: lock 0.117 to 0.357 %, ref_spur −81.4 to −63.3 dBc, power 3.825 mW at tt, and
model_agreement 3.40 to 8.17 %, above the 2.24 to 5.65 % of the first cut (the README's loop paragraph).

The longer reset costs the in-band noise of both pump halves for a longer share of each cycle, which the
jitter bench counts through the detector's reset_ps, and the reference spur of the pump's up and down
mismatch over a longer overlap.
