# ring layout: the serpentine resistors extracted short

**What failed.** The restorers' bias resistors (xrb_k, l = 40 um) and the delayed stop's xhr (l = 58 um)
were first drawn with the kit's resistor generator as serpentines of nx series segments of length l/nx
(4 x 10 um, 8 x 7.25 um). LVS of the ring core alone refused all four: Magic extracts a serpentine shorter
than nx x l, by several micrometres, because the bends are not counted at the full segment length (LVS of
pll_ring_core alone, layout, 2026-12-21).

**Cause.** The generator's `l` is the length of one straight segment; the extracted length is what the
extracted netlist simulates, so a short extraction would also have simulated a low resistance.

**Fix.** Each segment is drawn long enough that the extracted total equals the schematic's length. The
generator's serpentine extracts as nx x (l - 4.16 um) + (nx - 1) x 4.29 um (both drafts fit this rule), so
xrb_k is drawn as 6 x 7.25 um (its 6-segment serpentine is short enough to stand beside its restorer's row)
and xhr as 8 x 7.66 um; LVS then matches. The script states why.
