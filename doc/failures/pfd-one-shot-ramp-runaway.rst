One-shot ramps run away at ff, 1.71 V and 125 C
===============================================

We ran the model bench's PFD timer run (``pfd_timers`` of ``bench/blocks.py``, PFD alone,
its present leads and tolerance) at the four crossings of ``make crossings`` and at two
more points at ff. These were scratch runs outside CI, with the kit's corner files put
together as ``signoff sim`` does and signoff's ngspice settings.

=============================================  ==============  ==============
corner                                         ``wide`` lead   latch lead
=============================================  ==============  ==============
ss, 1.71 V, -40 C, high passives               6.24 ns         7.24 ns
ss, 1.71 V, 125 C, low passives                4.75 ns         5.75 ns
ff, 1.89 V, -40 C, high passives               6.25 ns         7.25 ns
ff, 1.71 V, 125 C, low passives                never           5.75 ns
ff, 1.89 V, 125 C, low passives                4.25 ns         5.25 ns
ff, 1.71 V, 27 C, low passives                 4.26 ns         5.25 ns
=============================================  ==============  ==============

At ff, 1.71 V, 125 C with low passives ``wide`` stayed at 0 V for the whole run, up to an
8 ns lead of either clock. Both clock one-shots were dead from the operating point on:
the ramp nodes ``div_rc`` and ``ref_rc`` sat at 18.9 V and the resistors' far end
``div_p`` at -146 V, so the NOR3 stages held their flip-flops in reset and no delayed
clock edge ever came. The missing-edge timer, whose ramp has the same form, worked.
The earlier PFD (RC delays on MIM capacitors) run the same way at that crossing read
``wide`` at a 2.75 ns lead and the latch at 3.75 ns, so the runaway is new with the
one-shots.

Cause
-----

The ramps charge through the kit's xhigh_po resistors (0.35 by 10.7 um for the clock
delays). Their model is a behavioural resistor whose value depends on the voltage across
it, and the operating point found a second solution with some 165 V across it, which the
resistor does not pull back (failure note on the reset resistor, where the same model ran
away in a transient at ff).

Fix
---

Not built. The reset path's resistor was mended by a high_po resistor, whose model has no
voltage coefficient. The clock-delay ramps would need about 75 um of high_po at 0.35 um for
the same delay (90 um for the missing-edge timer, if it is changed alike), and high_po has
its own spread over the corners, so the timers would have to be retuned and measured again
at every corner and crossing. Note also that at ff with
1.71 V and 27 C, or 1.89 V and 125 C, ``wide`` fires at a 4.25 ns lead, 0.8 ns past the
longest locked lead of the ff sign-off corner (3.44 ns at -40 C).
