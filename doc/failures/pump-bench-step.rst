Pump bench at a 250 ps step
===========================

To cut the pump bench's CPU we let each transient take steps of up to 250 ps at the configuration's reltol of 1e-4.
The gaps between leads then took few time points, but trap integration rang at the start of each lead, where the switch transient decays over about 2 ns.
Against a window run with 20 ps steps at tt (schematic), the UP current 2 ns into a pulse read up to 0.25 % off and the mismatch read 2.02 % in place of 2.27 %.
A 100 ps step at 1e-4 was no closer (0.18 %), and about a fifth of all steps were rejected at either size, so the Newton iterations fell far less than the time points.

The deck now runs at reltol 1e-3 with steps of 100 ps at most, and its leakage sweeps go back to 1e-4.
At tt it takes 28 500 Newton iterations against 60 300 for the deck with 50 ps steps at 1e-4, with 390 steps rejected.
The lead currents read within 0.2 % of the 20 ps run at tt and within 0.7 % of the 50 ps run at ss.
