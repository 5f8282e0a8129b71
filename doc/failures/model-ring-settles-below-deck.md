# model: the redesigned ring settles far below the ring deck's frequency (closed)

**What failed.** With the redesigned ring (on its own line of work, not in this tree) merged into the model's
line of work, the model bench at ss_cold (`signoff sim
signoff/jampll.toml model --corner ss_cold`, schematic, 2026-12-20) stopped in the fit: the ring
start-up deck's record (band 4, vctrl = vdd/2, byp released at 2 us) ends far from the ring deck's
frequency for the same band and vctrl (1.1675 GHz), and not as a settling exponential. Read from that
run's start-up records in 50 ns bins: in the step case the ring runs at 0.920 GHz 2 us after bias_en and
0.928 GHz at 3.4 us (-20.5 %); in the ramp case, where ring_en rises with the bias long settled, it
starts at 1.016 GHz 0.2 us after ring_en and falls to 0.960 GHz by 1.5 us, where it stays (-17.8 %). At tt (same command, `--corner tt`, the same day) the fit stopped on
the ramp case, ending -17.29 % from the deck's 1.3219 GHz; read from that run's records, the step case
runs at 1.0685 GHz 2.1 us after bias_en and 1.0740 GHz at 3.4 us (-18.7 %), the ramp case at
1.1963 GHz 0.2 us after ring_en and 1.0934 GHz from 2.1 us on (-17.3 %). The step case had passed the
fit's tail check as a very slow exponential; the fit now also refuses a tail whose time constant
exceeds 10 us.

**Cause.** Not found yet. The bias current into the ring is the same in both decks' terms (9.03 uA at
the end of both start-up records). The ring deck reads each point 8 ns after en rises from the
operating point; the start-up record shows the ring's frequency falling for about a microsecond after
ring_en, so a node of the ring that settles in microseconds (its rail, the V-to-I's diode, the
restorers' coupling) is a candidate, and the ring deck's curves would then not be the running ring's.

**Fix.** None in the model (the question is for pll_ring and its deck): its fit refuses a start-up record that does not end within 1 % of the ring
deck or on one settling exponential, so the model's rows stay unmeasured at this corner until the
ring deck and the running ring agree. The bench prints how far the record ends from the ring deck.

**Closed.** The cause was the ring's start kick (pll_ring's note on it): with en low the rail rose to about
vdda, and the ring's start coupled a step of about 0.9 V into the band units' filtered gate, so both the
ring deck (which starts the ring at every point) and the start-up record ran on a gate that drifted back
over microseconds. With the ring's stopped-state clamp on the rail, the model bench's fit accepted the
start-up records at all five corners (`signoff sim signoff/jampll.toml model --corner C`, schematic,
2026-12-21, byp released at 2 us): the ramp case settled within 1 % of the ring deck 0.05 to 0.50 us
after ring_en; the step case ended on one settling exponential of 4.5 to 6.3 us, but 4 to 11 % slow
at byp's release, which the controller's release and wait then had to cover
(model-ring-startup-bypass.md).
