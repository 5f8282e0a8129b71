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

**Fix.** Each path now starts at a flop and carries little logic:
- lockdet registers the decoded count on ref's rising edge after s2. The sequencer's arithmetic gets a
  whole reference cycle, and it reads each count one cycle later, as both readings of a window do. The
  model's lockdet lag is 2.5 cycles in place of 1.5 (`model/loop.py`).
- refloss forms its newest-sample compare on div's rising edge, as the flop `differ` (rise_s1 against
  fall_s2, which holds until the next falling edge), and gate_en and lock take it through two gates.
  Its own terms are kept as wires, because synthesis otherwise folded differ into the run's compares,
  in front of them (-0.83 and -0.36 ns in the two runs before).

The refloss change is cycle-exact. An Icarus co-simulation of the old and new modules side by side
(random Gray-count stops, resets, requests and div periods from 4 to 62 ns, seven seeds of about
100,000 edges each, 2026-12-22) compared every output and the run count at every edge and found no
difference. Three planted variants of the new module differed in 4,699 to 79,939 checks. A Yosys
equivalence run of the first, combinational restructure proved it equal before the compare moved to
the rising edge.

Runs after the fix (`signoff sim signoff/jampll.toml flow` and `... logic`, 2026-12-22): setup slack
+0.157 ns, hold slack +0.102 ns, no route or antenna violation, and the logic bench's 38 cases pass with
ref_loss_cycles 7.
