# model: the ring's frequency had not settled when the search began (second review S1, R9, P2)

**What failed.** The ring start-up deck (benches/ringstart.sp, run by the model bench: pll_bias into
pll_ring, bias_en, ring_en and byp rising together, byp released BYP_RELEASE_CYCLES later, band 4 at
vdd/2) was first run with byp released at 1 us (BYP_RELEASE_CYCLES = 50) and a BIAS wait of 2 us. With
byp released at 2 us and the first ring (`signoff sim signoff/jampll.toml model`, schematic,
2026-12-20) the ring was within 1 % of the ring deck's frequency 1.2 us after bias_en at tt and 1.8 us
at ss_hot, but at ss_cold the fit stopped: "the ring is not within 1 % of 1.3293 GHz by the record's
last 0.5 us (last bin outside at 3.50 us)", i.e. still slow 1.5 us after byp's release.

**Cause.** The band units' mirror gate is low-passed to about 45 kHz (res_high_po and 8.2 pF MIM, a time
constant of about 3.5 us) against the bias's noise (R6); byp shorts the resistor while the bias starts.
Whatever error that gate still has when byp is released then decays with the filter's own time
constant, microseconds, and the ring's frequency with it. In the first ring the bypass was a standard
nfet_01v8 between two nodes near 0.8 V: at ss_cold (1.71 V, -40 C) its gate drive is below its
threshold with body effect, so the bypass barely conducted and the gate charged through the resistor
alone; and a release at 1 us, before the reference diode's node has settled (it also charges the
filter's MIM through the bypass), leaves the gate short of its final value.

**Fix.** BYP_RELEASE_CYCLES = 100 (2 us) in the controller's package, so that the reference diode has
settled before the filter is released. The model fit no longer assumes a settled ring: it reads the
ring's frequency in 50 ns bins against the ring deck's value, and where the record ends unsettled it
times the settling along the tail's exponential (checked to be one exponential), so that the model's
BIAS wait searches the ring as it then is (P2). The bypass device belongs to pll_ring: the redesigned
ring (on its own line of work, not in this tree) bypasses with an nfet_01v8_lvt, and its start-up at
ss_cold is the subject of model-ring-settles-below-deck.md; this tree's ring keeps the plain nfet_01v8,
so its start-up at ss_cold stays open (signoff/pending).

**Again with the redesigned ring.** Its bypass is an nfet_01v8_lvt, and its start kick is clamped. With
byp released at 2 us, the model bench (`signoff sim signoff/jampll.toml model --corner C`, schematic,
2026-12-21) read the ring in the step case 1.7 % (ff_hot), 3.9 % (tt), 4.3 % (ss_cold) and 10.6 %
(ss_hot) slow at the release, and the rest decayed through the band filter (4.5 to 6.3 us): within 1 %
only 8.8 us (tt), 10.1 us (ss_cold) and 16.8 us (ss_hot) after bias_en, against a BIAS wait of 2.5 us.
In that record the ring runs at about a quarter of its speed for the first 0.5 us and comes up with a
time constant of 0.4 to 0.6 us; the ramp case, where ring_en rises with the bias long settled, settled in
0.05 to 0.50 us, so the slow part is pll_bias's own start-up, which byp lets the band gate follow. **Fix:**
BYP_RELEASE_CYCLES = 200 (4 us: pll_bias's current has settled and the bypassed gate with it) and
BIAS_WAIT_CYCLES = 250 (5 us), the longest of the corners' settling after that release with margin; the
model's cold start grows by 2.5 us.
With the fix, the same command (schematic, 2026-12-21; the runs hit the bench's former 40-minute
time-out on a loaded machine after their step-case decks, so these figures were formed from those runs'
ring, pump, detector, filter and step-case records by the model's own fit and report functions, the ramp
case left out) read the step case within 1 % of the ring deck 1.95 us (ff_cold), 2.25 (ff_hot), 2.45
(ss_cold), 2.60 (tt) and 3.30 us (ss_hot) after bias_en, and the model's cold start 11.3 us at every
corner. The bench's time-out is now 60 minutes. The CI run's figures are in the README.
