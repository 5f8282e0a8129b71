# ring bank layout: a resistor drawn in series segments is not the schematic's resistor

**What failed.** To keep the bank's lowest band short, the two longest V-to-I source resistors (xrv0, 23.16 um
of res_high_po_0p35; xrv2, 24.85 um of res_high_po_1p41) were drawn as two standing halves joined at the top.
LVS matched, since series resistors are merged and their lengths added, but the extracted bank then sourced
less V-to-I current in the high bands than the schematic. A second try, halves drawn for the schematic's
resistance rather than its length, failed LVS: xrv0 L = 22.2 um against 23.16 um, xrv2 23.64 um against 24.85
um, xrf 433.62 um against 450 um. Runs: `signoff run` and `signoff extract` of the part's own configuration
of kind analog (the drawn layout alone), 2026-12-21.

**Cause.** The kit's res_high_po model puts an end resistance in every device beside its body's l x sheet
resistance (the schematic's fit at tt: 0.96 kohm for 0p35, 0.28 kohm for 1p41, a device). n segments carry n
ends where the schematic's one device has one: xrv0 is 0.96 kohm (4 %) and xrv2 0.28 kohm (5 %) high, which
lowers the b0 and b2 shares of the V-to-I gain. LVS compares the summed length, so shortening the segments to
make up for the ends is refused.

**Fix.** xrv0 and xrv2 are drawn straight, one device each at the schematic's length; all the V-to-I source
resistors now lie along x (the generator's cell turned a quarter), which keeps the band as low as the follower. The filter resistor xrf (450 um) cannot stand straight; it stays a serpentine of 18 segments of 25 um,
whose 17 extra ends put it about 16 kohm (3.6 %) above the schematic's 448.7 kohm: the filter's corner falls
from about 44 kHz to about 42.5 kHz, further inside its 50 kHz bound. A schematic that states the same 18
segments would simulate as drawn.
