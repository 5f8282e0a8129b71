# ring: the stopped-state clamp left the band units in triode, and the ring deck read the ring fast

**What failed.** The design review of the drawn ring's landing (finding X7) ran short decks of its own on
the extracted ring with the clamp switch xmcs as a regular nfet_01v8. At ss_cold the clamp held vtop at
1.431 V while the ring was stopped, against 1.049 V while it ran. Each start then kicked the band units'
filtered gate (8.24 pF behind about 446 kohm) by -44 mV at ss_cold and by -49 mV at ss_hot in band 7, and
the gate took about 7 us to recover. The ring deck read every point 8 ns after such a start, with byp low,
so it read the ring fast:

| corner | point | ring deck | settled ring |
|---|---|---|---|
| ss_cold | 1.2 GHz lock point | 1.200 GHz | 1.112 GHz (-7.3 %) |
| ss_hot | band 7 at the window top (range_high) | 1.395 GHz | 1.310 GHz (-6.1 %) |
| ss_cold | Kvco | 575 MHz/V | 437 MHz/V |

The CI pre-run of ed16fc5 (2026-12-21, extracted ring) printed that same 1.395 GHz as range_high at ss_hot.

**Cause.** xmcs's threshold added to the Vgs of the lvt clamp diode xmcd. At ss_cold that left vtop about
0.4 V above its running level, which put the band units in triode while the ring was stopped. A unit in
triode holds part of its channel charge on its drain side. When the ring started and vtop fell to its
running level, that charge moved onto the units' common gate, which sits behind the band filter. The loop
deck, which started its ring with byp low 30 ns before CLOSE, rode the same recovery (finding X8).

**Fix.** xmcs is an nfet_01v8_lvt (W = 16, L = 0.15 um) in circuits/pll_ring.spice and in layout/ring.tcl
(`signoff run signoff/ring.toml --only drc,lvs`: DRC 0, LVS match). The ring deck now starts the ring at
every point as the controller does, and checks the start:
- en and byp rise together and byp falls at 6 ns, before the reads begin at 8 ns;
- the deck reads the band gate before en rises and over the read, and `benches/ring_post.py` fails the
  bench when the two differ by more than 3 mV (`start_step_max_mv`);
- a point still more than 3 mV off runs again with byp held 1 us.

The gate's kick decays with 0.3 to 0.5 us even while byp shorts the filter, because the reference diode
then drives 8.24 pF through about 40 to 60 kohm. A scratch deck at tt (band 7, vctrl = 1.35 V, byp held
1.5 us, extracted ring, 2026-12-22) saw vtop stop at 0.870 V and run at 1.09 V. The gate rose by 2.7 mV
at the start, was 0.97 mV up after 0.5 us and 0.35 mV after 1 us, and stepped by -0.6 mV as byp fell.
Waiting for that decay at every point would make the deck tens of times longer, so the deck waits only
where the 6 ns start leaves more than 3 mV.

With the lvt switch, the clamp still does not hold vtop at its running level everywhere. The ring deck
at ss_cold with the 6 ns start alone (`signoff sim signoff/jampll.toml ring --corner ss_cold`, extracted,
2026-12-22) failed its new check: in band 7 at vctrl = vdd the gate was -12.9 mV off at the read. A
scratch deck at that point (byp held 2 us, extracted, 2026-12-22) saw vtop stop at 1.321 V and run at
1.135 V. The gate was -13.0 mV off 8 ns after the start, -2.9 mV after 0.5 us, -0.67 mV after 1 us and
-0.02 mV after 2 us. At ff_hot the same point was +3.1 mV off, with vtop stopping below its running level.
The controller holds byp for 4 us, so the running part is not affected, and these two points now run again
with the long hold.

**Measured after the fix.** The ring deck at each corner (`signoff sim signoff/jampll.toml ring --corner C`,
extracted ring, 2026-12-22):

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | Kvco (MHz/V) | duty_pct | start_step_max_mv | held 1 us |
|---|---|---|---|---|---|---|---|
| tt | 0.3754 | 1.6372 | 44.84 | 369.3 to 402.3 | 49.79 | 2.475 | none |
| ss_hot | 0.3208 | 1.3054 | 35.45 | 288.5 to 307.2 | 47.82 | 2.895 | none |
| ss_cold | 0.2938 | 1.4281 | 42.92 | 373.4 to 436.6 | 47.42 | 1.197 | band 7 at 1.71 V |
| ff_hot | 0.4714 | 1.7911 | 43.09 | 333.8 to 351.7 | 48.50 | 2.813 | band 7 at 1.89 V |
| ff_cold | 0.4522 | 2.0478 | 51.48 | 461.4 to 507.8 | 50.76 | 2.012 | none |

range_high at ss_hot is now 1.305 GHz, the settled ring's 1.310 GHz within 0.4 %, and still above
1.2 GHz. `make ring-settled` compares the deck with the settled ring at three points of each corner
(doc/ring-settled.md).
