# bias: the pump's reference followed the resistor corner

**What failed.** The pump bench fed pll_cp from an ideal 10 uA source. Fed from pll_bias, as in
jampll_core, the pump's up and down currents missed P x 40 uA by far more than the row's 10 % at the fast
corners: ib_cp was the same flat-in-temperature current as ib_ring, Icore/3 + (4/3) Vgs/R2, which the bias
bench put at 9.13 uA (ss_cold) to 12.58 uA (ff_hot) (`signoff sim signoff/jampll.toml bias`, each corner,
schematic, 2026-12-20, before the fix).

**Cause.** Both parts of that current scale as 1/R (the constant-gm part as 1/R^2): the kit moves
res_high_po by about +-12 % with the resistor corner, and the locked corners put res high with ss and res
low with ff. The V_GS/R part was taken from an lvt NFET, whose threshold moves only about 20 mV between ss
and ff, far too little to offset 12 % of R; and the constant-gm part also rises with temperature.

**Fix.** ib_cp now comes from a cell of its own in pll_bias (ib_ring, ib_div and ib_pfd are untouched):
I3 = (Vsg(xm7) - Vgs(xm8)) / R3, where xm7 is a pfet_01v8_lvt in strong inversion carrying I3 and xm8 a
plain nfet_01v8 diode carrying I3. The lvt PFET's threshold moves with the process corner several times
more than the NFET's, so the voltage
across R3 rises at ss about as much as R3 does, and falls at ff as R3 falls; over temperature the PFET's
threshold and mobility terms, the NFET's threshold and R3's own coefficient nearly cancel. A first version
biased xm7 from the core current, which rises 60 % over temperature at ff and pushed xm7's Vsg with it;
self-biasing xm7 with I3 removed that. A cascode (gate on the cell's top node) holds the NMOS copy of I3 at
xm8's drain voltage, because xm7's Vsg is steep in its current and the copy's channel-length modulation
otherwise moved I3 with the supply. The cell has its own start-up, like the core's. The figures after the
fix are in the bias and pump bench runs named in the review table.
