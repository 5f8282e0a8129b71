# jitter: the bench read pll_ring by its schematic's instance names

What failed: the jitter bench could not be trusted on the extracted ring. Once pll_ring is drawn, every
bench of the loop simulates the flat netlist of its extraction: one subcircuit, devices renumbered X0,
X1 ..., a group of m units as m devices, the bank's inner nets as xbank_ngp .., wiring capacitors Cw...
The bench read the schematic's form: it walked the pll_ring_bank subcircuit for the rail's sources,
matched noise names to pll_ring's top-level instances, and checked the probe's nodes by a text search.
On a flat, Magic-style form of the schematic (the test flattening of tests/cases/magic_flat.py, which
writes each transistor's ends in either order, as an extraction does), the old rules gave:
- other held-node signs than on the schematic for each pull-up written source first: the minus sign went
  to the end written third (the "source"), i.e. to the ring node instead of the rail end;
- a probe check that passed on a netlist that had lost its net x0, because the instance name X0 spells it.
The groups themselves came out alike on that form, since the old rules looked at the nets of pll_ring's
own level; a ring stage inside a sub-instance would have been read as starving.

Cause: the bench named what it looked for by instance and by the order of a device's terminals, which an
extraction does not keep.

Fix: benches/jitter.py reads pll_ring by connectivity: `Ring` flattens it (any depth, a sub-instance's
inner net n as xbank_n) into kit devices with the nets on their terminals; a ring device has a terminal
on x0, x1 or x2, or a drain/source net shared with one (other than the rail and the supplies); the rest of
pll_ring is the starving side, and the rail's sources are its MOS devices with drain or source on vtop;
a held pull-up's minus sign goes to its rail end whichever end is written first; noise names are matched
to devices by the longest instance path; the probe copy checks that each node is a net on an element
line of pll_ring itself and not a port. tests/test_jitter_flat.py checks every device's group and signs,
and the starving devices, on the schematic against its flat form, and that a garbled or missing
netlist fails. On the schematic the bench's decks and spectra are byte for byte those of the code
before (`signoff sim signoff/jampll.toml jitter --corner tt`, schematic, 2026-12-21: rms_ps = 3.5863
before and after).
