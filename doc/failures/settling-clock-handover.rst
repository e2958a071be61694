Phase lost at the stand-in's integrator handover
================================================

The settling stand-in counts VCO cycles on two integrators that take turns, the idle one
tracking the counting one less the modulus. In the first version both switched on the same
control ramp. As the old counter began to track, it fell by the modulus within a few
picoseconds, and the new one, still partly tracking, followed it down by about half a
cycle. Periods came out 25.48 ns for a ratio of 25 at 1 GHz, 1.9 % long, in the stand-in's
own check at tt.

The old counter now starts tracking 5 ps after the new one stops, through a delayed copy
of the toggle. The same check gives 24.997 ns at 1 GHz and 23.8095 ns at 1.05 GHz.
