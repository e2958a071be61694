One-shot PFD timers lost a divided edge in the loop at ff
=========================================================

The PFD's ``wide`` and missing-edge timers spread about 2:1 from ff to ss, and at ff both
fired in lock (see the pending list). We redrew them: each clock delay became a one-shot (a
kit flip-flop set by the clock edge and reset by the threshold of its own ramp), the ramps
charged pMOS gate capacitors through xhigh_po resistors in place of MIM capacitors, and the
threshold stages were NOR3 gates with tied inputs. In the PFD-alone timer run ``wide`` then
fired at a lead of 5.75, 6.25 and 4.75 ns and the latch at 6.75, 7.25 and 5.75 ns at tt, ss
and ff, and the model's locked run counted no flag at any corner, 1.53 ns short of the
earlier timer at ff (model bench of a clean-clone CI run at dcf2d03, extracted pump).

In the loop bench of the same CI run the settling runs at tt and ss read locked, but the
one at ff never did. Twice, at about 4.0 and 7.5 us, the PFD let a divided edge pass
without a DN pulse: at 7473.7 ns the divided edge came 1.5 ns before the reference edge,
DN stayed low, and UP ran 23 ns to the next divided edge. ``vctrl`` rose to 1.66 V, the loop
slipped a cycle and pulled in again. Both events came once the phase errors had stayed
within about 2 ns for some 60 comparisons, about where the logic would raise ``locked`` and
``hold_en`` and arm the missing-edge latch. The settling run saved neither signal and no
internal PFD node, so this was not confirmed at the time. A missed edge is a loss of lock,
so we took the timers back to their earlier form. A later form must pass the loop at every
corner, with the PFD's flip-flops, the latch and ``hold_en`` saved.

Cause
-----

The edges were lost in the simulation's time step, not in the PFD. Neither timer nor the
latch took part.

We ran the settling deck of that CI run at ff again (its drawn pump had the steering
drivers, and ngspice was started as ``signoff sim`` starts it, with its ``.spiceinit``), saving every PFD node and the internal nodes of the flip-flops
on ``div``. Its time points matched the CI run's record exactly up to 7.9 us, and it lost
the same edges. The record holds three lost edges, not two. The first, at 2.80 us, held UP
for 26 ns and raised ``vctrl`` to 1.43 V, a smaller upset than the other two.

.. list-table::
   :header-rows: 1

   * - Divided edge (ns)
     - Lead on the reference (ns)
     - ``div`` after one 250 ps step (V)
     - DN flip-flop
     - One-shot flip-flop
   * - 2799.8
     - 0.40
     - 1.28
     - stayed low
     - stayed low
   * - 3949.6
     - 0.61
     - 1.30
     - stayed low
     - set
   * - 7473.7
     - 1.55
     - 1.29
     - stayed low
     - stayed low

At each lost edge the PFD was idle and the solver was at the settling run's largest step,
250 ps. One step took ``div`` from 0 V to about 1.3 V. ``clear_b`` stayed at 1.89 V, both
timers were at rest and ``hold_en`` was low, as it was up to 7.9 us, so the latch was never
armed. With D tied high and the reset released, a flip-flop must set on such an edge. At
2799.8 ns the clock inverters inside the DN flip-flop had all but switched by the end of
that step (0.15 and 1.73 V), and its master node (``a_543_47#`` of the kit cell) had gone
from 0 to 0.93 V, where it should hold 0 V. The cell then stored a 0, and so did the
one-shot's flip-flop. At 3949.6 ns the one-shot's flip-flop set in the same step while the
DN flip-flop beside it did not.

The same fault set the missing-edge latch once with its D input low. During the slip after
the third edge, ``long`` rose in steps of 150 and 217 ps at 7556.8 ns, and ``ref_miss``
went high with ``hold_en`` low. It held UP and DN low and the join closed until the next
reference edge, 18 ns later.

The stand-in's divided edge is a tanh of its integrator, not a breakpoint, so ngspice can
step over it whenever nothing else in the deck is moving. In the rerun 203 of 298 divided
edges rose by more than 0.5 V in one step. The earlier PFD has the same DN flip-flop on the
same net. In the clean-clone CI run at b9e8c90 (earlier timers) 67 divided edges that led
the reference by up to 3 ns rose by more than 1 V in one step at ff and none was lost,
against 3 of 132 in the record with the one-shot timers. Counts this small do not separate the two forms.

A kit flip-flop and the PFD driven by the stand-in's output stage alone, at ff with the
same 250 ps step and 20 edge phases, caught every edge. The fault needs the whole deck, and
we did not find a smaller one that shows it.

With the current blocks (pump without the steering drivers) and the one-shot timers, the
settling run at ff (``signoff sim signoff/waspclk.toml loop --corner ff``, schematic blocks,
extracted pump) read locked. It settled in 1.35 us with a final error of 0.06 ns, lost none
of 296 divided edges and took 2226 s of CPU.

Fix
---

The PFD needs no change for this. The settling run must not cross a divided edge in one
step, and the smallest change is a smaller ``SETTLE_MAX_STEP``. The transistor runs of the
loop bench already use 50 ps. The cost is CPU, because the step is held down between the
comparisons as well. The change is not landed.

Trial
-----

We ran the CI run's settling deck at ff again with the largest step at 100 ps and at 50 ps
and nothing else changed, so the one-shot timers and the drawn pump with the steering
drivers were in place. Each run was stopped at 7.9 us and read with the loop bench's lock
decision at 7.4 and 7.9 us, the last two checks the bench makes there. The CPU times are
those of ngspice on a shared machine and are rough.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Divided edges
     - Lost
     - Rose over 0.5 V in one step
     - Locked at 7.4 and 7.9 us
     - Settled (us)
     - Final error (ns)
     - Time points
     - CPU (s)
   * - 250 ps (CI record)
     - 298
     - 3
     - 203
     - no
     - never
     - -1.28
     - 66,337
     - not measured
   * - 100 ps
     - 296
     - 0
     - 2
     - yes
     - 1.05
     - 0.02
     - 103,118
     - about 2600
   * - 50 ps
     - 296
     - 0
     - 0
     - yes
     - 1.35
     - 0.03
     - 171,867
     - about 3350

Both smaller steps kept every edge and read locked, with the timers that had been taken
back. At 100 ps two edges still rose by more than 0.5 V in one step, so it leaves less
margin than 50 ps. For comparison, the settling run at ff took 2137 s of CPU and 64,461
time points at 250 ps in the clean-clone CI run at b9e8c90. A later return of the one-shot
timers should come with the smaller step and a settling run at every corner.

The one-shot timers are now back in the PFD (Changes to the plan, "PFD timers"), ahead of
the smaller step. Until the settling run takes it, that run at ff can lose divided edges as
above.

