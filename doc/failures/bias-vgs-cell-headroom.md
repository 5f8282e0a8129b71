# bias: V_GS/R cell saturated with pfet_01v8 mirrors

**What failed.** First cut of `pll_bias` with plain `sky130_fd_pr__pfet_01v8` (4/2 um) for every PMOS mirror,
operating point at tt, 1.8 V: node g6 (gate of the follower M6) sat at 1.80 V (-40 C) and 1.61 V (125 C), the
feed of M5 was in triode, and the "V_GS/R" current rose with temperature (7.9 -> 9.5 uA) instead of falling.

**Cause.** The plain pfet_01v8 needs 1.25-1.42 V of Vsg at 10 uA (diode 2/1 um, -40..125 C, tt). The stack
PMOS diode + M6 + R2 (Vgs5 ~0.55 V) does not fit in 1.8 V, let alone 1.71 V.

**Fix.** All PMOS mirrors are `pfet_01v8_lvt` 8/2 um (Vsg about 0.75 V); M5 and M6 are `nfet_01v8_lvt`. After the
fix g6 sits at 1.08-1.28 V and the V_GS/R current falls with temperature (6.1 -> 5.2 uA at tt), which is what
the flat sum needs.

**Note for consumers.** The bench's consumer load (pfet_01v8 diode, W = 2 um, L = 1 um) holds the pin at only
0.26 V (ss, 1.71 V, -40 C) to 0.70 V (ff, 125 C), not 0.5-0.8 V below vdd as planned. The output NMOS
(16/8 um) still sinks within about 1 % of its mirror there, but a consumer that uses a pfet_01v8_lvt diode
gives the mirror far more headroom.
