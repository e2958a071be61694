Timestep collapse with an XSPICE oscillator in the settling stand-in
====================================================================

The first settling-run stand-in used XSPICE's ``square`` oscillator at the divided rate,
controlled by the VCO curve over the ratio. Alone with its output stage it gave periods
within 2 ps of the expected value at a 2.5 ns largest step. In the closed loop at tt
ngspice stopped with "Timestep too small" at 43 ns and at 86 ns with 100 ps edges, and at
1.02 us with 300 ps edges, each time at an edge of the oscillator. This is the failure
already met with ``d_osc`` during bring-up (see Timestep collapse with the behavioural
oscillator).

The stand-in now integrates the phase on two capacitors that take turns, and XSPICE is
left with the toggle flip-flop and bridges, as in the logic. The divided edge is taken from
a smooth function of the idle integrator, so it needs no breakpoint, and the largest step
is 250 ps, which places the edge within about 70 ps rms alone with the output stage.
