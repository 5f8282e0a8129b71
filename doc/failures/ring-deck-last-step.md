# ring deck: ngspice's last step at ff_hot

**What failed.** The fresh-clone `.ci/run` of 208ae54 (2026-12-22) gave no range_low, range_high or
band_overlap at ff_hot, and no extracted_range_high there in `signoff/ring.toml`. The ring deck's run of
band 0 at vctrl = 0.55 V aborted with "Timestep too small; time = 2.379e-08, timestep = 2.5e-23: trouble
with node vvc#branch". The model bench at ff_hot runs the same deck body in its fit, so it stopped too, and
the phase margin row had no figure there. signoff then judged the R2 fault unable to catch anything,
because phase_margin failed without it.

**Cause.** The failing time is the run's stop, 23.79 ns (the 8 ns settling plus 7.5 periods of the
previous point's 0.475 GHz). ngspice cut its last step below its minimum there. The point itself ran
normally up to that instant, and the same deck with the stop rounded up to 10 ps (still 23.79 ns) failed the same way, so the
cause lies in ngspice's handling of the final step and not in the circuit.

**Fix.** Each run's stop is rounded up to the next 0.1 ns. The point then ran to 23.8 ns and read
0.499254 GHz, equal to the aborted run's reading (a copy of the ff_hot deck reduced to band 0, run
alone, 2026-12-22). The run is at most 0.1 ns longer, and every read lies within it as before.
