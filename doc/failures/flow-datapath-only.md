# flow: OpenSTA has no set_max_delay -datapath_only

**What failed.** The controller's timing constraints give every clock crossing as `set_max_delay
-datapath_only`. OpenSTA, which OpenROAD uses, rejects that option. A first SDC bounded each crossing with
`set_max_delay -ignore_clock_latency` and a `set_min_delay -ignore_clock_latency 0`. With that, the
removal check of the flops that `u_seq.div_rstn` clears ended at -0.08 ns at the slow library, and the
resizer reported it could not repair it: the library's removal time there (1.2 ns) and the 2.0 ns bound
that replaces the recovery check leave a window of about 0.3 ns on a net of nine loads.

**Cause.** `-datapath_only` drops the minimum check along with the clock relation, and a zero minimum
does not. For the synchronised crossings the zero minimum is met with margin. For the div_rstn clears it
is not, and it has no meaning there, because div does not run while div_rstn changes.

**Fix.** `flow/constraint.sdc` bounds every crossing with `-ignore_clock_latency`, keeps the zero minimum
on the synchronised crossings, and drops only the removal check of the div_rstn clears
(`set_false_path -hold` from `u_seq.div_rstn` to those flops, which leaves their 2.0 ns bound in force).
The worst hold slack is then +0.10 ns.
