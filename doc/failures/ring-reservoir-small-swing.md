# ring: per-stage starvers ran in a small-swing mode, frequency fell with current

What failed: a first three-stage ring with a PMOS and an NMOS starver per stage (lvt, starvers 4x the
bias diodes) was simulated alone with an ideal current into the bias diode (scratch deck, tt). The frequency
was 2.6 GHz at 80 uA of starving current and 1.8 GHz at 160 uA: not monotonic, node swing 0.39..1.16 V.

Cause: each stage's inner source nodes (starver drain + inverter source, about 10-15 fF) acted as charge
reservoirs next to a 20-35 fF output node. With a starving current well below the 6*C*V*f a full swing
needs, the ring did not slew at the starving current: it settled into a near-sinusoidal mode at the
inverters' own small-signal speed, with a swing set by the reservoirs.

Fix: the three stage starvers share one source rail (vtop) with a 0.25 pF MIM reservoir, so the ring runs
as a current-fed ring at the rail voltage where its charge per cycle equals the starving current, with
full swing 0..vtop. Restorers read the 0..vtop swing (stage A on vtop, skewed stage B, stage C).
