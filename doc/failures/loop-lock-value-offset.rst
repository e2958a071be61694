Ring faster in the loop deck than in the open-loop run
======================================================

The ten-cycle run started ``vctrl`` and ``vint`` at the lock value from the open-loop VCO
runs (band 11 at tt, 0.8940 V for 1000 MHz through the bias leaf, at reltol 1e-3 and a
50 ps largest step). With the pump held off, the same ring in the whole loop deck ran at
1001.0 to 1001.5 MHz over the last periods before closure, so the first cycle's frequency
error was 0.15 %, over the 0.1 % allowed. The loop deck takes more fine steps around its
other blocks' edges, and a ring simulated with finer steps runs faster.

The bench now reads the frequency in the run with the pump held off, which it needs anyway
to place the reference, and moves the start by that error over the open-loop curve's slope
(about 6 mV at tt) before the ten-cycle run.
