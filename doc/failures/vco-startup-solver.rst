VCO start-up time moved by the linear solver
============================================

With ``.option klu`` in the vco bench's decks, the start-up run without an initial
condition printed 4.90 ns at tt in place of 5.44 ns, while every frequency stayed the same.
The ring grows out of its balanced operating point from the solver's rounding, so a
different solver gives it a different first disturbance.

The vco bench keeps the default solver, and its start-up run keeps the 5 ps step limit that
the tuning runs no longer use.
