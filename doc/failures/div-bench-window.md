# div: bench faults met while writing benches/div.sp

**1. Control variable named `ne`.** ngspice's control language reads `ne` as the not-equal
operator, so `let ne = ne + 1` failed with 'RHS "ne + 1" invalid' in every run and no edge was
counted. Fix: the edge counter is `nedge`.

**2. Stop time too short at slow corners.** The stop time was set from the count alone,
(9 + 4.05 N) input periods, forgetting that rstn is released at 3.75 periods and that the first
div edge comes 5 ck edges plus the divider latency later. At ss_hot from 2.1 GHz up, the latency
(about 1.6 ck periods there) pushed the 5th div edge past the end of the run, and the bench
counted a missing edge as a wrong period although the divider counted right. Fix: stop time
(12 + 4.05 N) input periods.
