# ring: the kit's res_high_po ignores mult, so the band units' resistors were 4 to 28 times too large

**What failed.** The first draft of the degenerated band bank gave each group of m PFET units one
res_high_po_0p35 with `mult=m`, meant as m unit resistors in parallel. In a scratch deck at tt the ring's
ib pin fell to near 0 V (pll_bias's output in triode) and every band ran far below its plan.

**Cause.** The kit's res_high_po_0p35 (and the other fixed-width res_high_po subcircuits) take `mult` but
the resistance does not change with it, nor with `m` (an operating-point check of one length with
mult = 1, mult = 4 and m = 4 gave the same current). The reference diode's planned 20 kohm was 80 kohm.

**Fix.** Each group's resistor has the length of R_unit/m, from the kit's model at tt (res_high_po_0p35:
0.995 kohm/um x l + 0.96 kohm; res_high_po_1p41 for the low values: 0.230 kohm/um x l + 0.28 kohm). MOSFET
`m` does multiply (checked the same way), so the units stay one device line a group.
