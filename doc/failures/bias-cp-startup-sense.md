# bias: the ib_cp cell's start-up stayed half on at ff_cold

**What failed.** With its first start-up, the new ib_cp cell of pll_bias gave 13.4 uA at ff_cold instead of
about 10 uA, and I(125 C)/I(-40 C) - 1 of -22 % at ff (`signoff sim signoff/jampll.toml bias --corner
ff_cold`, schematic, 2026-12-20); the pump bench at ff_cold (`signoff sim signoff/jampll.toml pump --corner ff_cold`, same day) read a window error of 40 % from it.

**Cause.** The start-up copies the core's: a weak PFET pulls node st2 up, and a sense NFET on the cell's
diode node cq pulls it down once the cell runs, which turns the kick device off. The sense NFET was the
core's size (W/L = 1), but cq sits only 0.65-0.75 V above vss, about 0.2 V above the threshold at -40 C,
while the core's sense node runs higher. At ff_cold the fast pull-up won: st2 rested at 0.72 V, the kick
device stayed partly on and pulled the cell's PMOS mirror gate down, adding current.

**Fix.** The sense NFET is W/L = 5/0.5 (160 times the pull-up's W/L): st2 now rests near
vss, and the cell's current is set by its own loop again (bias bench, i_cp_ua and flat_cp_pct at every corner, in the review table's runs).
