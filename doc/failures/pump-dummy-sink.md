# pump: dummy buffer could not sink the UP current at P = 5 and 6

**What failed.** With DN alone on, all of the UP current (P x 40 uA) is steered into the dummy node, which
the unity-gain buffer must hold at vctrl. Its output stage sank a fixed 160 uA, while P = 5 and 6 steer 200
and 240 uA into the node: the dummy rose to 1.65-1.77 V and the UP sources fell into triode (jampll design
review, review of the first loop, Q4: single-block runs, schematic). The pump bench never looked at the dummy node.

**Cause.** The sink was sized for P = 4 (160 uA); the common-source PFET above it can only source.

**Fix.** The sink is 320 uA (32 fingers of the 10 uA NFET unit) and the common-source stage 64 copies of the
5 uA mirror load, so the buffer keeps a third of its sink in hand at P = 6 and has no systematic offset.
The pump bench prints the largest dummy-to-vctrl offset over the window with DN alone on at every P
(dummy_offset_mv), and with UP alone (dummy_offset_up_mv).
