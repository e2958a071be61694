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
``hold_en`` and arm the missing-edge latch. The settling run saves neither signal and no
internal PFD node, so this is not confirmed, and the cause is not traced. A missed edge is a
loss of lock, so we took the timers back to their earlier form. A later form must pass
the loop at every corner, with the PFD's flip-flops, the latch and ``hold_en`` saved.
