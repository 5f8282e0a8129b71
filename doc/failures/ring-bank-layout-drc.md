# ring bank layout: unused gate contacts and pins on adjacent tracks fail DRC

**What failed.** The first complete draw of the bank (cell pll_ring_bank) failed DRC in both decks: met1
minimum area (m1.6 / met1.6) at the b-inverters and other single short fingers, and met2 spacing (m2.2 /
met2.2) between the b0, b1, b2 and vss pins on the left edge. Run: `signoff run` of the part's own
configuration of kind analog (the drawn layout alone), 2026-12-21. LVS of that draw matched.

**Cause.** (1) For a single finger of L = 0.15 um the kit's generator puts a 0.29 x 0.23 um met1 gate contact
at both ends of the gate; the wiring used only one, and the other alone is under met1's minimum area. (2) The
pins are 1 um squares on their tracks, and the channel's tracks are on a 1 um pitch: pins on neighbouring
tracks left 0.1 um of met2 between them.

**Fix.** (1) Both gate contacts of a short single finger get a met1 bar; the via sits on one of them. (2) The
channel's tracks are ordered so that every pinned net has an unpinned net between it and the next (b0n b0 b1n
b1 b2n b2 ...), 1 um of met2 between pins. The next run was DRC-clean in both decks.
