Charge sweep spread grew with the one-shot timers
=================================================

The charge sweep's own numerical spread is the largest difference near zero error between
the model bench's sweep at one level and the same sweep at reltol 1e-5 with a 50 ps step
(``make sweep-spread``). With the one-shot PFD timers back it reads:

========  ====================  ====================
corner    before the timers     this version
========  ====================  ====================
tt        0.165 fC              0.578 fC
ss        0.191 fC              1.065 fC
ff        0.485 fC              0.581 fC
========  ====================  ====================

The records are in ``doc/sweep_spread_{tt,ss,ff}.txt``. At tt the largest differences sit at
+0.30 and -0.30 ns (-0.578 and +0.576 fC), and at +0.30 ns the bench's measured error is
also 1.5 ps off the tight run's. The departure from a straight line reads 1.60 fC at the
bench's settings and 1.29 fC at the tight ones. At ss the largest difference sits at
+0.50 ns, the departure reads 2.75 against 2.38 fC, and the measured errors differ from the
tight run's by up to 3 ps. At ff it sits at +0.30 ns and the departure reads 3.43 against
3.67 fC. Before the timers the departures of the two runs agreed within 0.09 fC at every
corner.

We first took the bench's own difference from runs outside ``signoff sim`` and read up to
0.63 fC between one level run alone and the same level in the bench. That run lacked the
hs compatibility mode that signoff sets (see the pending list, model-spur-numerics). Run
with signoff's settings the level alone reads the bench's charges exactly, and two tight
runs outside signoff, one of the level alone and one after the 0.45 V level in the same
session, agreed in every comparison, so the levels do not depend on their order.

KLU as the sweep's solver took the same steps (31,757 against 31,762 time points at tt)
and factored and solved the matrix in 66 s in place of 114 s, but it moved the charges
within 0.55 ns of zero error by up to 0.24, 0.35 and 0.36 fC at tt, ss and ff (model bench
at each corner with ``signoff sim``, against the same bench with the default solver), and
the spur by -0.39, +0.75 and -0.12 dB. That is beyond the spread recorded before the timers
at tt and ss, so KLU was not taken.

Cause
-----

Not traced. Between the two records only the PFD's timers changed (the pump, bias and filter
are the same), so the suspects are the one-shots' flip-flops and ramps, which switch inside
every comparison of the sweep, 5.7 to 8.1 ns after each clock edge.

Fix
---

None yet. The spread is recorded as missed against its 0.5 fC, and a cut of the sweep's
numerics has to be judged against these records.
