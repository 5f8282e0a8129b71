# ring bank layout: risers from both sides of a channel shorted nets

**What failed.** After dummy units were added at the ends of the two unit rows, LVS of the bank (cell
pll_ring_bank) no longer matched: sr, b0n and svo had merged into vdda and svd (the netlist showed the ib
diode's source resistor with vdda at both ends, and each b-inverter's output on vdda). DRC was clean, since the
shorts were between wires of one layer. Run: `signoff run` of the part's own configuration of kind analog
(the drawn layout alone), 2026-12-21.

**Cause.** Every terminal reaches its net's horizontal track (met3) on a vertical met2 riser, from above or
below the channel. The dummies moved the rows' first risers by a cell's width, so that a riser going up from a
row into a channel lay on the same x as a riser coming down into that channel from the band above it (or up
from the band below), and where the two met2 risers overlapped in height they joined two nets.

**Fix.** The bands above and below the rows start a little further right, clear of the dummies' risers. The
drawing script now records every riser and stops with an error, naming both nets and the place, if two risers
of different nets come within met2 spacing of each other (or two vias of one net sit too close on one track);
so a placement change cannot short two nets silently. The next run matched in LVS.
