# gate: output duty 53 % with p/n = 2 in every stage

**What failed.** With PMOS twice the NMOS width in every stage of pll_gate and pll_buf, out was high for
53.06 % of the period at 1.2 GHz, tt (a scratch deck duty.sp, not kept), and the gate bench printed
min_pulse_pct = 46.9 and duty_pct = 53.05 at tt: outside the 48-52 % duty row.

**Cause.** Per-stage crossings showed two stages whose output rose about 11 ps and 16 ps later than it
fell: the ck input inverter (kept small for the 5 fF ck budget) and the gating NAND (one 0.84 um PMOS
against a 2 x 1.0 um NMOS stack). Both sit at positions of the same sign in the eight-stage chain, so
their errors added instead of cancelling.

**Fix.** A first try (input inverter 0.65/2.0, NAND PMOS 1.5 um) overshot to 47.0 %. The kept sizes
are the input inverter 0.75/1.8 um and the NAND's ckd PMOS 1.1 um: 50.36 % in the scratch deck, and
duty_pct 48.8 ... 51.2 on the gate bench across the five corners. Mismatch is not yet simulated.
