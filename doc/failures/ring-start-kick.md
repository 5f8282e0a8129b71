# ring: starting the ring kicked the band units' filtered gate, and the band current drifted for microseconds

**What failed.** The whole transistor loop at tt with the re-planned ring (`signoff sim signoff/jampll.toml
loop --corner tt`, schematic, 2026-12-20, before this fix) locked in frequency but its phase error did not
settle: after the first 0.4 us it crept from 440 ps to 326 ps over the last microsecond while vctrl rose from
1.09 V to 1.18 V, and residual_pct read 2.33 % (lock_typical asks for 1 %; the first cut gave 0.115 %).

**Cause.** While en is low the ring draws no current, so its rail vtop rose to about vdda. When the ring
started, vtop fell by about 0.9 V in a few nanoseconds, and the drain overlap capacitance of every PFET unit
on vtop coupled that step into the units' common gate, which sits behind the ~3.7 us band filter
(446 kohm, 8.2 pF). The gate moved by tens of millivolts (a scratch deck at tt, band 3), the band
current rose by several per cent and then crept back with the filter's time constant: a slow frequency
drift that the loop tracked with a standing phase error. The ring bench, which starts the ring at every
point, measured its curves during that same kick, so they read higher than the settled ring.

**Fix.** A stopped-state clamp: while en is low, an NFET switch (gate = not en) connects vtop to a
diode-connected lvt NFET (W = 20, L = 0.5 um) whose Vgs at the band current sits near the running vtop. vtop
then moves by a fraction of that when the ring starts, and the same scratch deck saw the gate move by well
under a millivolt.
The switch is off while the ring runs. The ring bench's curves after this fix are the settled ring's.
The whole loop was not re-run after the fix before this note was written.
