PFD timer run ended at 7 ns
===========================

With the first sizes on pMOS gate capacitors, the PFD timer run stopped at ss with "the
miss flag never fired up to 7 ns", because ``ref_miss`` now fires near 7.5 ns there. The
run's leads rose from 2 to 7 ns.

They were moved to 3 to 8 ns in the same 0.5 ns steps, which kept the run's 22 timed
comparisons. Both flags must stay low at the smallest lead, and with the one-shot timers
both fire beyond 4.5 ns at every corner, so the leads now start at 4 ns and the run has 18
timed comparisons. Note that at a crossing of corners where ``wide`` fires already at a
4 ns lead the run stops and fails rather than reading a timer.
