# Behavioural loop: a ±8 ps phase-error floor from the XSPICE divider

**Seen:** the first all-behavioural loop (XSPICE d_fdiv divider behind an adc_bridge, XSPICE detector,
50 steps a ring cycle) locked from a 1.95 ns start, but its phase error kept a ±8 ps scatter, so the last
20 cycles read a residual of 0.82 % after 3 µs: too close to the 1 % limit for a settling model.

**Cause:** an adc_bridge takes an edge at the time step where its input crossed, without interpolation,
so each divider edge carries up to one time step (16.7 ps) of error.

**Fix:** the behavioural ring now also drives its phase (in cycles) onto a global node, and the
behavioural divider forms div from that phase directly (a tanh of the sine of phase/N): no edge is
quantised. The settling run can then also take 50 ps steps, since no transistor block sees the 1.2 GHz
clock in it. The same loop settled with a residual of 0.12 % (run of 2 µs).
