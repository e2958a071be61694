Pump bench at a 250 ps step
===========================

To cut the pump bench's CPU we let each transient take steps of up to 250 ps at the configuration's reltol of 1e-4.
The gaps between leads then took few time points, but trap integration rang at the start of each lead, where the switch transient decays over about 2 ns.
Against a window run with 20 ps steps at tt (schematic), the UP current 2 ns into a pulse read up to 0.25 % off and the mismatch read 2.02 % in place of 2.27 %.
A 100 ps step at 1e-4 was no closer (0.18 %), and about a fifth of all steps were rejected at either size, so the Newton iterations fell far less than the time points.

The deck now runs at reltol 1e-3 with steps of 100 ps at most, and its leakage sweeps go back to 1e-4.
At tt it takes 28 500 Newton iterations against 60 300 for the deck with 50 ps steps at 1e-4, with 390 steps rejected.
The lead currents read within 0.2 % of the 20 ps run at tt and within 0.7 % of the 50 ps run at ss.

On the extracted ``pdvc_pump`` we tried the step again, at reltol 1e-3 with steps of 150 and 200 ps at most, against the deck's 100 ps and a reference run at 1e-4 with 20 ps steps.
Each run was the deck that ``signoff sim`` wrote for the corner, rerun by hand with only its tran lines changed.
The 100 ps deck reads every lead current within 0.13 % of the reference at tt and 0.18 % at tt sample 1 (largest on the UP lead at 0.85 V at 2 ns), and within 0.11 % up to 10 ns at ss (0.5 % at 20 ns on the UP leads at 0.45 V).
At tt the 200 ps deck was as close to the reference (0.13 %) with three quarters of the Newton iterations, but at ss it read 430.4 uA at 10 ns (``pump_boost_corner``) against 422.5 uA at 100 ps and 422.9 uA in the reference.
It also moved lead currents at 3.4 and 4 ns at ff by up to 0.53 %, and ``mismatch_pct`` at tt sample 6 from 4.29 to 4.45 %.
The 150 ps deck saved 17 % of the iterations at tt and moved ``mismatch_pct`` from 3.13 to 2.93 %.
Gear integration at 200 ps, a trtol of 1 with 200 or 400 ps, and KLU all took more Newton iterations or moved ``mismatch_pct`` further, so the deck keeps its 100 ps step.
