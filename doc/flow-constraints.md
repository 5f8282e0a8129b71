# Controller timing constraints for the flow

The controller (`rtl/`, top `jampll_ctrl`) has three clocks: `ref_clk` (50 MHz), `div` and `pclk`. Your
flow's SDC must carry the clocks and crossings below in addition to the usual input and output delays.

## Clocks

| clock | period to constrain | note |
|---|---|---|
| `ref_clk` | 20 ns | |
| `div` | 5.5 ns | faster than any divider the ring makes (2.5 GHz / 16 is 6.4 ns); refloss uses both edges of div, so its half-cycle paths must meet half of it |
| `pclk` | the host's | the register buses cross by handshake, so any pclk works |

The three clocks are asynchronous to each other, and every path between them is one of the crossings
below. Bound each by its own delay, without the clock latencies, and do not cut the clocks with
`set_clock_groups` or `set_false_path`, which would override these bounds. A crossing missing from the
table then shows as a violation. The bounds are written below as `set_max_delay -datapath_only`. OpenSTA
has no such option, so `flow/constraint.sdc` writes each as `set_max_delay -ignore_clock_latency` with a
zero `set_min_delay -ignore_clock_latency`, and drops only the removal check of the div_rstn clears
(`doc/failures/flow-datapath-only.md`).

refloss forms its newest-sample compare (`u_refloss.differ`) on div's rising edge from `rise_s1` and
`fall_s2`, and that flop enters the falling-edge flops' logic at its last gates. Those half-cycle paths
then meet half of div's period (`doc/failures/ctrl-flow-half-cycle-paths.md`).

## Crossings

The names are those of the flat netlist that synthesis writes. Synthesis merges the top bit of each Gray
count into the equal top bit of its binary count, so that bit starts from `ref_bin[2]` and `u_lockdet.bin_q[9]`.

| from | to | constraint | reason |
|---|---|---|---|
| `ref_gray[1:0]`, `ref_bin[2]` (ref) | `u_refloss.rise_s1*`, `u_refloss.fall_s1*` (div, both edges) | `set_max_delay -datapath_only 1.5` | see below |
| `u_lockdet.gray_q[8:0]`, `u_lockdet.bin_q[9]` (div) | `u_lockdet.s1*` (ref, falling edge) | `set_max_delay -datapath_only 1.5` | one Gray bit changes at a time only if the bits arrive within a div period of each other |
| `u_seq.div_rstn` (ref) | clear pins of `u_refloss.fresh*`, `run*`, `l1`, `l2` | `set_max_delay -datapath_only 2.0` in place of the recovery check | these flops are cleared while the divider is held. div does not run then, and its first edge comes at least 8 ring cycles (3.2 ns at 2.5 GHz) after div_rstn rises |
| `u_cfg.sent*` (pclk) | `u_cfg.dst_data*` (ref) | `set_max_delay -datapath_only 20` | read two ref cycles after the request toggles |
| `u_status.sent*` (ref) | `u_status.dst_data*` (pclk) | `set_max_delay -datapath_only` one pclk period | read two pclk cycles after the request toggles |
| single-bit synchronisers (`u_sync_*.s1`, `u_cfg.u_req.s1`, `u_cfg.u_ack.s1`, `u_status.u_req.s1`, `u_status.u_ack.s1`, `lost_s1`) | | `set_max_delay -datapath_only` one period of the receiving clock | two flops, no logic between them |

The Gray count of reference cycles is the one crossing with a tight bound. Its three bits must reach both
first flops of refloss within 1.5 ns of the launching edge. That keeps two things true at the fastest
divider (156 MHz, a sample every 3.2 ns):
- A sample never sees two bits in transition, so it reads either the old or the new count.
- The rising-edge and falling-edge samples of one bit stay in time order, so a change is seen at most one
  sample late. refloss's threshold of 8 equal samples counts on that one late sample and no more.

Place the three `ref_gray` flops and the six first flops of refloss close together, with no buffering
beyond what the bound needs.
