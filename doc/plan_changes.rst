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

The logic counts each falling reference edge, in every state, and compares the count at
each divided edge with an earlier sample (see below). An unchanged count sets ``ref_lost``
and turns the pump off. This replaces the 300 ns counter timeout before lock, which
flagged a loss only 8 to 11 periods after the first missing edge, and it is the only source
of the flag. The PFD's ``ref_miss`` latch still ends a long pulse while ``hold_en`` is high,
but the logic does not read it, because a long UP pulse in lock comes from a late divided
edge as well as from a missing reference. The count alone flags a loss in lock within
2.0 periods stopped low and 1.5 periods stopped high (table below). The falling edge is used because in lock it lies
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

The divide-by-8 reference counter is Gray-coded. A ripple or plain binary counter moves
several bits on some falling edges (3 to 4 moves all three), and a divided edge that
samples it in the middle reads a count that is neither the old nor the new one, which can
equal an earlier sample and raise a false flag. In a Gray counter exactly one bit moves at
each edge, so a sample taken at any moment, with any clock-to-output skew between the
stages, reads the old count or the new one.

At each divided edge the logic compares the live count with the count sampled two
divided edges back, or one edge back while the divided clock is slow. An equal count
sets ``ref_lost``. The comparison is armed two divided edges after the reset release, so
it never reads a reset sample, and it runs in every state once ``pll_en`` has passed its
first flop, bypass included.

The divided clock counts as slow from a measurement over 16 reference periods (four
steps of the counter's top bit). The logic adds ``mod`` at every divided edge of the
window and keeps (count + 1) * ``mod``, an upper bound on the VCO cycles in 400 ns. The
clock is slow when this bound is at most 15 times the present modulus, that is 14 or
fewer divided periods at an unchanged modulus. Slow then means a divided period over
26.7 ns, and every clock with a period of 28.6 ns or more reads as slow. Band 8 at ss over
25 (30.9 to 32.3 ns) counts 12 or 13 periods and is always slow. Because the bound
describes the VCO rather than the divided clock, it stays valid when only the modulus
changes, when the band steps down and when the preset moves from middle to bottom, since
none of these can speed the VCO up. A higher band, any other preset change, the top preset
of the range check, the pump and the middle preset settling in bypass clear it, and a new
window completes 0.4 to 0.5 us later.

One empty divided period is enough while the clock is slow, because a divided period
longer than 25 ns always holds a falling reference edge when the reference runs. Two are
needed otherwise, and two always hold one up to 79 MHz. The window reaches back from the
live count, rather than lying between two samples, so the flag comes a divided period
sooner. A falling edge that races the divided edge can be caught by the sample and missed
by the comparison, but it is then never the only edge in the window, so it can't raise
a false flag.

The divider runs at ``n_int`` throughout bypass, and the search starts only when the
middle preset has settled and a measurement has completed after it. A new ``n_int``
given with ``pll_en`` therefore changes only the modulus, and the first search step
already knows whether its clock is slow.

With a window of k divided periods of length T, the flag comes at most (k + 1) T after
the last falling edge. The first missing edge is a rising edge 12.5 ns after it when the
reference stops low, and a falling edge 25 ns after it when the reference stops high.
The latency in periods is therefore ((k + 1) T - 12.5 ns) / 25 ns stopped low, and
((k + 1) T - 25 ns) / 25 ns stopped high. Frequencies use the plan's band table at ss
(band 8 at 777 MHz, band 15 at 953 MHz at the middle preset, 3 % a band):

==============================================  ======  ===========  ============
divided clock                                   window  stopped low  stopped high
==============================================  ======  ===========  ============
40 MHz in lock (falling edge mid-period)        2       2.0 periods  1.5 periods
40 MHz at any phase (closure)                   2       2.5 periods  2.0 periods
68.3 MHz (band 15 at ff over 19)                2       1.3 periods  0.8 periods
35 MHz (28.6 ns), not known to be slow          2       2.9 periods  2.4 periods
31.7 MHz (band 8 at ss over 25), slow           1       2.0 periods  1.5 periods
22 MHz (band 0 at ss over 27), slow             1       3.1 periods  2.6 periods
band 12 at ss over 27, after a step up          2       3.2 periods  2.7 periods
band 12 at ss over 26, after a step up          2       3.1 periods  2.6 periods
31.7 MHz, middle preset settling in bypass      2       3.3 periods  2.8 periods
==============================================  ======  ===========  ============

Three cases still exceed three periods, all with the pump off and ``clk_out`` on the
reference, so a late flag there moves no output:

* A clock below 22.9 MHz, even when slow. This needs band 0 counted at a ratio of 27 at
  ss, and the search counts band 0 only after band 1 has counted too fast, which puts
  band 0 above 38 MHz. We know of no sequence that reaches it.
* The first 0.5 us after a step up to a band whose divided period exceeds 29.2 ns. Within
  the specified N.f of 20.0 to 25.0 the slowest such band is band 12 over 25 at 28.6 ns
  (2.9 periods), so this happens only for ``n_int`` 26 and 27.
* The middle preset settling after a reset or a return to bypass, for 128 divided cycles
  and one measurement (about 4.5 us at 31.7 MHz), when ``pll_en`` rises inside it. The
  rate cannot be measured while ``vctrl`` moves, because a rising ``vctrl`` would make an
  early window read slow for a clock that later runs under 25 ns.

PDVC and pump in one cell
-------------------------

The PDVC and the charge pump are one leaf, ``pdvc_pump``, because the boost reference,
its clamp and the idle-node buffer are shared by both and are matched inside one drawn
cell. ``iboost`` becomes an internal net, and each half takes its own 10 uA copy from
the bias leaf.

=========  ============================================================
block      ports
=========  ============================================================
pdvc_pump  up up_b dn dn_b en ipump ipdvc out vint vdd vss
=========  ============================================================

The base pump is unchanged in function: cascoded mirrors of 100 uA into ``out``
(``vctrl``), switched above the nMOS cascode and below the pMOS cascode, and turned off
by ``en``. The PDVC is built as follows:

- A 30 uA source charges the ramp node while the OR of UP and DN is high. Between pulses
  the ramp is reset to the gate voltage of a replica of the resistor leg, and the bottom
  plate of a step capacitor sits at ``vdd``. When a pulse starts, that plate falls to
  ground, so the ramp restarts below the replica level and reaches it after vdd times
  the step capacitance over the ramp current. The knee is set there, so it follows
  neither the threshold nor the gate capacitance of the leg.
- The leg is an nMOS whose gate is the ramp, so its conductance follows the ramp's
  increment above the knee. It is the voltage-controlled resistor beside the fixed base
  mirror.
- The leg's current is limited by a cascoded tail of about 180 uA mirrored from
  ``ipdvc`` and steered to an UP or a DN reference diode by the same gate signals as the
  pump switches. Each reference is copied twice into ``vint``, so the boost is clamped
  near 360 uA and is the same for both signs at any pulse width.
- Between pulses the references, the leg's drain and the nMOS boost gate rest at preset
  levels of about 0.25 uA, so nothing creeps and no charge is shared when a pulse starts.
- The idle switch nodes of the base pump and of both boost outputs are held at ``vctrl``
  by a one-stage OTA with low-Vt nMOS and pMOS input pairs in parallel, so one of them
  works at each end of the window, and by a 5.4 pF reservoir on its output.

The cell must hold the pump rows of the specification at every corner and at the
crossings: 100 uA within 10 % under 4 ns, at most 110 uA at 4 ns and at least 400 uA at
10 ns, with UP and DN within 5 %. The largest boost must stay low enough for the boosted
phase margin at the low-R, low-MIM corner.

Boost share and filter join
---------------------------

The drawn pump's boost raised the integral gain five to six times, because the charge gain
of the base pump reads 70 to 75 uA and the boost enters C1 alone. The boosted zero then sat
on the crossover, and the boosted margin fell to 26 deg at ff. Two changes follow the
review of the drawn pump in the loop (findings D1 and D3):

- Each boost mirror has a share unit of 8.7 % of its outputs (15/0.5 on the UP side,
  4.5/0.8 on the DN side). Its drain is the base pump's switch node (``up_x`` or ``dn_x``),
  so its current reaches ``vctrl`` through the base switches during a pulse and the buffer
  between pulses. The share units have no switches of their own, because eight more
  switches on the drive nets bent the charge per comparison near zero error (failure note
  on the share switches).
- The filter resistor is 8.2 kOhm (high_po 1.41 by 34.4 um), 1.3 times the first value,
  for the pump's 75 uA charge gain.
- A transmission gate joins ``vctrl`` and ``vint`` while ``ref_miss`` is set, so the one
  held pulse after a missing reference edge shares onto C1 before the flag.

By the loop equations on the tables of the model bench, the boosted margin is 46.5, 47.8
and 43.5 deg at tt, ss and ff and the base bandwidth 0.844 MHz at tt (model bench on the
extracted cell, clean-clone CI run of this version).

Ports that change:

=========  ============================================================
block      ports
=========  ============================================================
lpf        vctrl vint preset1 preset0 join vdd vss
=========  ============================================================

PFD timers
----------

The plan delays the clocks of the ``wide`` flip-flops by 5 ns and lets a pulse that
outlasts 6 ns set ``ref_miss``. Those delays spread about 2:1 from ff to ss, and at ff both
flags fired in lock, where the longest locked lead reaches 3.44 ns (failure note on the
timer spread). We moved both timers so that each fires only beyond 4.5 ns, 1 ns past the
longest locked lead, at every corner:

- Each clock delay is a one-shot. A kit flip-flop clocked by ``div`` (or ``ref``) starts a
  ramp through an xhigh_po resistor, and the ramp's threshold stage resets the flip-flop.
  The delay then does not depend on how long the clock stays high, which matters because
  the divided clock is high for eight VCO periods, 8 ns at 1 GHz.
- The three ramps charge pMOS gates instead of MIM capacitors. The MIM capacitor moves with
  the resistor at the corners and the gate oxide does not. The threshold stages are NOR3
  gates with tied inputs.
- The delayed clock edge comes 6.9 ns after the clock edge at tt (5.7 at ff, 8.1 at ss).
  The lead that sets ``wide`` is shorter by the PFD's own reset path.
- The missing-edge timer keeps its form and charges while UP or DN is high.

The leads at which the flags fire, from the PFD-alone timer run with leads in 0.2 ns steps
on one sign (each figure within 0.1 ns):

=======================  ==========  ==============
corner                   ``wide``    ``ref_miss``
=======================  ==========  ==============
tt, 1.8 V, 27 C          5.7 ns      6.7 ns
ss, 1.71 V, 125 C        6.3 ns      7.5 ns
ff, 1.89 V, -40 C        4.7 ns      5.5 ns
tt, 1.71 V, 125 C        5.5 ns      6.5 ns
tt, 1.89 V, -40 C        5.7 ns      6.7 ns
=======================  ==========  ==============

The model bench of the version that put these timers back (``signoff sim`` at tt, ss and ff,
extracted pump) counts no ``wide`` and no ``ref_miss`` in its locked runs at both ends of
the window, 10,000 comparisons each. The timers clear the longest locked pulse by 2.41,
3.03 and 1.31 ns at tt, ss and ff. Those runs give the timing window as pulse widths in the
model notes, section "Timing window".

The loop's settling run at ff lost divided edges with these timers at its 250 ps largest
step, which was traced to the run's time step and not to the PFD (failure note on the
one-shot timers). Until that run takes a smaller step, its result at ff with these timers
is not evidence for or against the PFD.

The longer timers cost the loss-of-reference case. The widest UP or DN pulse of the timer
run, which is also the pulse that the latch ends after a missing edge, is now 8.04, 9.05
and 6.65 ns at tt, ss and ff against 6.3, 8.1 and 4.5 ns before. That pulse now passes the
PDVC's knee at every corner (6.79, 7.25 and 5.99 ns in the same runs), so the boost adds to
the held charge. The same model bench runs read a frequency excursion before the flag of
2.59, 1.80 and 3.22 % at tt, ss and ff, against 1.79, 1.65 and 1.86 % in the clean-clone CI
run of the earlier timers. The flag still comes after 2.06, 2.09 and 2.05 periods and the
drift after it is unchanged (0.00017, 0.00011 and 0.00025 %). The excursion is reported,
not bounded.

Holding the boost off while ``hold_en`` is high does not shrink the excursion. In a trial of
the model alone on the parameter files of those runs, with no charge into ``vint`` while
``hold_en`` is high, the excursion read 2.60, 1.79 and 3.21 % at tt, ss and ff. The boost
into C1 (200 pF) moves ``vint`` by about 2 mV per nanosecond, so the excursion is set by the
charge into ``vctrl`` during the held pulse. We therefore did not make that change.

The two flip-flops and the pMOS capacitors add about 160 um2 of cells and devices and free
three MIM capacitors of 49 um2. Each clock input now sees a flip-flop's clock pin (1.8 fF)
in place of an inverter's input (2.3 fF).
