# ctrl: two half-cycle paths miss setup at the slow library

**What failed.** The controller's stock OpenROAD flow (`flow/run.sh`, sky130hd, 5 % derate) ends with a
worst setup slack of -6.25 ns at the slow library (sky130_fd_sc_hd__ss_n40C_1v60). Hold, routing and
antennas are clean. Two groups of paths miss, both half a clock period long by design:

| clock | from | to | available | slack, slow library |
|---|---|---|---|---|
| ref_clk | `u_lockdet.s2*` (falling edge) | `u_seq` state, band, step, preset, cal_fail (rising edge) | 10 ns | -6.25 ns |
| div | `u_refloss.rise_s2*` (rising edge) | `u_refloss.lock`, `gate_en`, `ovr`, `ref_lost`, `run*` (falling edge) | 2.75 ns | -1.30 ns |

The same routed design read with other libraries of the kit (OpenSTA on the final database of the flow
run with ss_100C_1v60 as its slow library, 2026-12-22) gives -3.19 ns and -0.83 ns at ss_100C_1v60,
-1.42 ns and -0.17 ns at ss_n40C_1v76, and +3.13 ns and +0.94 ns at tt_025C_1v80. Interpolated to the
locked ss corners' 1.71 V, the first path still misses by about 3 ns.

**Cause.** lockdet samples the divider count on ref's falling edge, and the sequencer reads it on the
rising edge through the Gray-to-binary chain (ten XORs) and its count arithmetic (difference, absolute
value, tolerance compare), about 16 ns of logic at the slow library. In refloss, rise_s2 is taken on
div's rising edge and the miss count and its compares feed flops on div's falling edge. The flow cannot
repair either path by sizing, so its repair after global routing runs to its end
(50 s of wall time in the global-routing step, which takes 168 CPU-s on two threads).

**Fix (in the RTL, not yet made).** Give each path a whole cycle. In lockdet, add a flop on ref's rising
edge after s2 (or store the binary count in s2), so that the sequencer reads a registered count one
reference cycle later, which shifts both readings of every window alike. In refloss, compare the
samples in the falling-edge domain, for example by taking rise_s2 into a falling-edge flop (as
rise_last already is) before the compare, and check that the miss threshold still counts the same
samples.
