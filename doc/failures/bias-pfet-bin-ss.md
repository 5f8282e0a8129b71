# bias: pfet_01v8 0.42 x 20 um refused at the ss corner

**What failed.** The start-up pull-up `xsup` as pfet_01v8 W = 0.42 um, L = 20 um ran at tt and ff but ngspice
stopped at ss: "Fatal: Pclm = -0.00102272 is not positive" (model pshort_model.41).

**Cause.** That bin (W 0.42-0.55 um, L 8-20.2 um) of the kit's ss parameters gives a negative pclm.

**Fix.** `xsup` is pfet_01v8 W = 1 um, L = 16 um (bin W 1-3 um, L 8-20.2 um), which runs at every corner;
it sources 1-2 uA, still beaten by more than 10x by the sense device `xsk` once the core runs.
