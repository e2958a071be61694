Charge sweep levels follow the level before
===========================================

The model bench's charge sweep runs its three control levels (0.45, 0.85 and 1.25 V) as
three transients in one ngspice session, in that order, and the charges of a level depend
on the transient that ran before it.

We ran the 0.85 V level at tt alone, in a session of its own, with the bench's deck and
settings (a scratch run outside CI, on the cells and header of a model bench run). Its
charges within 0.55 ns of zero error came out up to 0.63 fC away from the same level run
second in the bench's session, and up to 3.5 fC away on long pulses. The first warm-up
comparison already differed (3.02 against 2.48 fC), so the two runs parted at the start of
the transient, not later.

The operating point itself is not the carrier. Solved alone and solved after the full
0.45 V transient, the operating point at 0.85 V agreed at all 1,825 nodes and branches of
the deck to the printed digits.

The same effect stopped a cheaper sweep. With KLU as the solver (model bench at tt, ss
and ff with ``signoff sim``, against the same bench with the default solver) the sweep took
the same steps (31,757 against 31,762 time points at tt) and factored and solved the matrix
in 66 s in place of 114 s. The first level, which starts the session in both runs, moved by
0.05 fC or less in its departure from a straight line. The later levels moved further:

=============================  ==============  ==============  ==============
figure                         tt              ss              ff
=============================  ==============  ==============  ==============
departure, first level (fC)    -0.006          +0.003          -0.052
departure, second level (fC)   +0.005          +0.238          -0.016
departure, third level (fC)    -0.073          0.000           -0.198
spur (dB)                      -0.39           +0.75           -0.12
=============================  ==============  ==============  ==============

At ss the second level moved by more than the sweep's recorded spread (0.191 fC), so KLU
was not taken. The spread comes from runs of one level alone, each from its own start
(``make sweep-spread``), and does not include this effect.

Cause
-----

Some state of the simulator that the transient of one level leaves behind is taken up by
the transient of the next, so a change to one level's transient moves every later level.
Since the operating points agree, it is not a node voltage at the start. We did not trace
it further.

Fix
---

Each level should start from the same state, for example in an ngspice run of its own.
That moves the second and third levels' charges by up to the amounts above against the
present bench, beyond the recorded spread, so the change is left for the sweep's next
rework, together with a spread record taken on the same form. Until then any change to the
first level's comparisons, the added points at 1.5 and 2.5 ns among them, moves the later
levels by the same order.
