PFD timer run ended at 7 ns
===========================

With the first sizes on pMOS gate capacitors, the PFD timer run stopped at ss with "the
miss flag never fired up to 7 ns", because ``ref_miss`` now fires near 7.5 ns there. The
run's leads rose from 2 to 7 ns.

They now rise from 3 to 8 ns in the same 0.5 ns steps, so the run keeps its 22 timed
comparisons and its CPU time. Both flags must stay low at the smallest lead, and both now
fire beyond 4.5 ns at every corner.
