# gate: output duty 53 % with p/n = 2 in every stage

**What failed.** With PMOS twice the NMOS width in every stage of pll_gate and pll_buf, out was high for
about 53 % of the period at 1.2 GHz, tt, on the gate bench of that time (fed an ideal 50 % clock), outside
the 48-52 % duty row. Those sizes are not committed, so no run of them can be named.

**Cause.** Per-stage crossings showed two stages whose output rose about 11 ps and 16 ps later than it
fell: the ck input inverter (kept small for the 5 fF ck budget) and the gating NAND (one 0.84 um PMOS
against a 2 x 1.0 um NMOS stack). Both sit at positions of the same sign in the eight-stage chain, so
their errors added instead of cancelling.

**Fix.** A first try (input inverter 0.65/2.0, NAND PMOS 1.5 um) overshot the other way. The kept sizes
are the input inverter 0.75/1.8 um and the NAND's ckd PMOS 1.1 um, which balance the chain's own rise and
fall delays. The chain passes the duty of its input: fed by the ring itself, clk_out's duty follows the
ring's ck (gate-ring-duty.md). Mismatch is not yet simulated.
