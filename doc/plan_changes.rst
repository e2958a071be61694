Changes to the plan
===================

These changes to the architecture were made after the second review of the plan.
Each was reviewed before it was built, and the findings are in the design review table.

Boost current into C1
---------------------

The pump has two outputs. The base current (100 uA) goes to ``vctrl`` as before, through
the zero resistor to C1. The boost current from the PDVC (0 below 4 ns, 300 uA by 10 ns)
goes straight to the top of C1 (``vint``), so it never flows through R.

We made this change because 400 uA through R (6.3 kOhm) would need 2.5 V, while the
window is 0.45 to 1.25 V at 1.71 V. With the boost through R, one long pulse drives
``vctrl`` out of the pump's window in about 10 ns and to the rail near 16 ns, and the
mean current into C1 can't exceed about 137 uA, so the fourfold boost is lost.

The boost now raises only the integral path. At typical, with the reference sampling
delay of Tref/2:

============================  ===========  ============
pump state                    bandwidth    phase margin
============================  ===========  ============
base, 100 uA into vctrl       0.80 MHz     65 deg
boost, 100 uA + 300 uA in C1  0.99 MHz     38 deg
============================  ===========  ============

These figures come from the loop equations with the plan's nominal values, not from a
simulation. Because the boost now adds only integral gain, the zero of the boosted loop
moves up fourfold to about 0.8 MHz, right at its crossover. With C1 at 125 pF the margin
at 400 uA falls to 27 deg at the low resistor and MIM corner with the loop gain at the
bottom of its spread, below the 30 deg row. C1 is therefore raised to 200 pF, with R and
C2 unchanged. The base crossover and the pole do not move, so the MASH noise budget
stands, and the worst boosted margin over the spread becomes about 36 deg (loop
equations, not a simulation). The model must compute the boosted margin with the
two-input filter, not with 400 uA into the ordinary filter impedance, which reads 49 deg
at typical.

Ports that change:

=======  ==============================================================
block    ports
=======  ==============================================================
pump     up up_b dn dn_b en ibias iboost out vint vdd vss
lpf      vctrl vint preset1 preset0 vdd vss
=======  ==============================================================

The preset switch of the filter ties both ``vctrl`` and ``vint`` to the selected tap
(``preset`` 00 released, 01 bottom, 10 middle, 11 top of the window).

Bias distribution
-----------------

The IP takes one reference current, 10 uA into ``ibias``. A small leaf, ``bias``, takes
it into a diode-connected nMOS and returns one 10 uA copy into the ``ibias`` port of each
user (VCO, pump, PDVC). Every user takes its 10 uA into its own diode-connected nMOS, so
each block bench can feed its ``ibias`` from a plain 10 uA source.

The SoC's ``ibias`` is 10 uA within 5 % over supply and temperature. The VCO bench takes
its highest frequency at 9.5 uA and its lowest at 10.5 uA. The plan's spread of 12 % either
way at a fixed code belongs to the corners alone, so the ibias tolerance and the copy
error of the bias leaf come on top of it. Band 15 is therefore allowed above 1200 MHz at
typical, and N.f = 30.0 is refused by the modulus range check below rather than by the
band search alone.

Divider modulus
---------------

``mod[4:0]`` is the division ratio itself, 16 to 31. The four cells use ``mod[3:0]`` and
``mod[4]`` is always 1. The MASH output (-3 to +4) is added to ``n_int`` before it reaches
``mod``. An ``n_int`` below 19 or above 27 sets ``cal_fail`` at start, because its sum
with the MASH output would leave 16 to 31 and wrap, and the adder saturates.

Loss of reference in every state
--------------------------------

The logic latches each falling reference edge, in every state, and reads and clears the
latch at each divided edge. Two empty readings in a row set ``ref_lost`` and turn the pump
off. This replaces the 300 ns counter timeout before lock, which flagged a loss only 8 to
11 periods after the first missing edge. The falling edge is used because in lock it lies
at least 7.8 ns from every divided edge, while a rising edge inside the latch's aperture
would be counted at neither divided edge and raise a false flag.

The rising edge of ``ref_lost`` clears ``ref_present`` and restarts its count of 16
intervals, so a return to bypass needs fresh evidence that the reference is back.
Without this, ``pll_en`` falling just after ``ref_lost`` would find ``ref_present`` still
high from the last counter change, and move ``clk_out`` to the dead reference.
``ref_present`` counts only the divide-by-8 reference counter, and ``hold_en`` falls when
``ref_lost`` is set, so that pulses after the reference returns can't keep clearing it.

Loss of reference during band search
------------------------------------

At each divided edge the logic compares the live reference count with the count sampled
two divided edges back, or one edge back while the divided clock is slow. An equal count
sets ``ref_lost``. The divided clock counts as slow when six or fewer divided periods
separate two reference steps 8 reference periods apart, which puts its period at 28.6 ns
or more. This measurement restarts at every change of band, preset or modulus, is off
while the pump runs, and is valid again three reference steps later.

One empty divided period is enough while the clock is slow, because a divided period
longer than 25 ns always holds a falling reference edge when the reference runs. Two are
needed otherwise, and two always hold one up to 79 MHz. The window reaches back from the
live count, rather than lying between two samples, so the flag comes a divided period
sooner. A falling edge that races the divided edge can be caught by the sample and missed
by the comparison, but it is then never the only edge in the window, so it can't raise
a false flag.

With a window of k divided periods of length T, the flag comes at most (k + 1) T after
the last falling edge. The first missing edge is a rising edge 12.5 ns after it when the
reference stops low, and a falling edge 25 ns after it when the reference stops high:

==========================================  ======  ===========  ============
divided clock                               window  stopped low  stopped high
==========================================  ======  ===========  ============
40 MHz in lock (falling edge mid-period)    2       2.0 periods  1.5 periods
40 MHz at any phase (closure)               2       2.5 periods  2.0 periods
68 MHz (band 15 at ff over 19)              2       1.3 periods  0.8 periods
35 MHz, not yet known to be slow            2       2.9 periods  2.4 periods
35 MHz, slow                                1       1.8 periods  1.3 periods
22 MHz (band 0 at ss over 27), slow         1       3.1 periods  2.6 periods
22 MHz, within 400 ns of a band change      2       5.0 periods  4.5 periods
==========================================  ======  ===========  ============

Below 22.9 MHz the flag can therefore come just over three periods after a reference
that stops low. Such a clock needs band 0 counted at a ratio of 27 at ss, and the search
counts band 0 only after band 1 has counted too fast, which at that ratio needs band 1
above 1080 MHz. The three-period row is met wherever the pump is on, because
there the divided clock runs near the reference. A loss in the first 400 ns after a band
or preset change is flagged with the two-period window, up to 5.0 periods late at 22 MHz.
The pump is off and ``clk_out`` is on the reference during the search, so a late flag
there moves no output.
