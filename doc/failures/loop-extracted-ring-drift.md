# The model and the transistor loop part at the ss corners on the extracted ring

**What failed.** CI pre-run of commit ed16fc5 (`.ci/run` on a fresh clone, 2026-12-21, extracted ring,
the other blocks from their schematics). model_agreement, the model's phase-step response against the
transistor loop's from the same start, read:

| corner | this run | e8b81f4 (schematic ring) |
|---|---|---|
| ss_hot | 44.3 % | 14.0 % |
| ss_cold | 39.7 % | 15.6 % |
| tt | 10.0 % | 10.5 % |
| ff_cold | 14.7 % | 12.0 % |
| ff_hot | 9.9 % | 10.0 % |

The limit is 20 %. The loop itself locks at every corner (residual 0.024 % in the ss_hot transistor run).

**What the records show** (the loop bench's folders of that run, loop/ss_cold/loop):
- The transistor loop lags the model by one to two reference cycles. At ss_hot its first reference cycle
  after the 2 ns step even moves the wrong way: the phase error goes 1.950 → 1.972 ns, where the model's
  goes 1.948 → 1.761 ns.
- Once the step has settled, vctrl does not stay put. At ss_cold it ramps from 0.811 V at 0.5 µs to
  0.837 V at 1.54 µs, about 25 mV/µs, or 14 MHz/µs at the band's 549 MHz/V. The phase error settles
  0.12 ns above the model's. The ring's frequency is drifting down through the run, and the loop follows it.

**Probable cause.** In the loop deck the ring starts 1 ns into the run, with byp low. Then at 34 ns the
first compared edge comes, and CLOSE 3 ns before it. When the ring starts, its rail vtop moves from the
clamp's level to the running level. That kicks the band units' filtered gate, through their drain overlap
and the wiring that the extraction adds: 32 fF from the filter's gate net to vtop, and 33 fF to d2.
The gate then recovers with the filter's 3.7 µs, so the band current, and with it the frequency, drifts
through the whole run. Silicon starts its ring in BIAS with byp high, and releases byp 4 µs later: by
CLOSE its filter holds no start kick. In the schematic, with its 10 fF estimate from that net to vss, the
same effect was smaller.

**Attempts**
1. The loop deck with byp held high through the whole run, so that the filter's gate follows the diode and
   holds no kick (`signoff sim signoff/jampll.toml loop --corner ss_cold` on a patched copy of benches/pll.py,
   extracted ring, 2026-12-21). The bench stopped on its own check: "the first correction has the wrong sign
   (start 1.950 ns, vctrl moved 80.9 mV over the first 5 cycles)". The phase error grew where it should
   shrink.
   - The transistor run's vctrl rose from the deck's lock point, 0.780 V, to 0.987 V by 0.9 µs, and stayed
     there to the end (0.985 V at 1.5 µs). The byp-low run of the CI pre-run settled near 0.79 V and then
     ramped.
   - With byp high the ring needed about 0.2 V more vctrl for 1.2 GHz than the ring deck's curve gives. At
     549 MHz/V that is some 9 % of frequency.
   - So the drift is not the only effect at ss_cold. The ring deck reads each point 8 ns after the ring
     starts, with byp low, and this run says that the ring then runs faster than it does once the band
     filter's gate has settled. If that holds, the deck's curves at ss_cold read high.
   - The model bench's start-up deck says otherwise: within 1 % of the deck 4.0 µs after bias_en (byp
     released at 4 µs). The two have not been reconciled.

Not yet done:
- A check of the ring deck's points against the settled ring at each corner (a long run with byp high,
  then released).
- Then a fix in the bench or the ring (less coupling into the band filter's gate), with the loop deck
  started as silicon starts it.

Until then the row stands in signoff/pending. The range rows are met on the ring deck as it reads today,
and what is written here bears on them too.
