Settling stand-in slow by its own handover
==========================================

The settling stand-in counted VCO cycles on one integrator at a time and pulled the idle
one onto the count less the modulus with a 2 ps time constant, switched by bridges with
1 ps edges. Alone with its output stage, fed a ramp of ``vctrl`` over 2 us at a ratio of
24, it gave 24.0021 VCO cycles a divided period at a 10 ps largest step, where the phase
integrated from its curve gives 24. Each 1 ps bridge edge was also a breakpoint, and the
steps after it started from a tenth of a picosecond.

Both integrators now count all the time, and the idle one is pulled with a 1 ns time
constant that starts 50 ps after the handover. The same check gives 24.0003 cycles. Its
divided edges still scatter by about 60 ps rms at the 250 ps largest step, as before. In
the loop at tt over the first 1.9 us, with the output mux left out as well, the run took
14191 time points and 241 s against 14945 points and 307 s with the old stand-in, and
``vint`` came out 0.27 mV lower at 1.9 us, the direction a clock that no longer runs
0.009 % slow needs.
