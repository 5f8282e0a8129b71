# ring layout: bodies that reached their rail only through the well

**What failed.** In the first complete draft of the ring core, the restorers' slicer and output PFETs,
the replica PFET, the en inverter's PFET and the three bias resistors' guard rings had no metal to their
body net: the PFETs' rings met vdda only through the n-well they share with the tied PFETs of their row,
the resistors' rings met vss only through the substrate. LVS of the part alone refused them ("reaches the
rest of its net only through the well or substrate"), layout, 2026-12-21.

**Cause.** Only the tallest PFETs of each row touched the vdda rail; the others' rings ended below it, and
the resistors stand above the restorers, far from the vss rail.

**Fix.** Every guard ring now has its own metal tie: the shorter PFETs' rings reach up to the row's vdda
rail in met1, each bias resistor's ring drops to the vss rail on met2 between the slicer's and the NAND's
risers, and the delay resistor's ring sits on the vss rail.
