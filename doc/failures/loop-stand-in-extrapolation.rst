Stand-in cycles read with the curve held at its ends
====================================================

The agree step reads the settling run's division ratios back from ``vctrl`` by integrating
the stand-in's tuning curve between divided edges. It held the curve at its end points,
while the stand-in's ``d_osc`` carries the end segments on past them. With the kit cells
from their extracted layout the ss settling run (schematic) takes ``vctrl`` down to 0.31 V,
below the window's 0.45 V, in its first divided periods, so the reading gave 22.263 cycles
for a period of 22 and the loop bench stopped (run ``build/kit-loop-ss``).

The reading now extrapolates the end segments as ``d_osc`` does. On the same run's traces
every period then reads within 0.13 cycles of a whole ratio.
