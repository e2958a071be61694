Clock delay longer than the divided clock's high time
=====================================================

With pMOS gate capacitors, the first sizes put the delayed edge of the divided clock
8.05 ns after the clock edge at ss (clock delay alone). That delay charges only while its
clock is high. A transient of the ``mmd`` at ss with a 1 GHz input read the divided clock
high for 7.97 ns at ratios 20, 22 and 25, eight input periods each time. At 1 GHz and ss
the delayed edge would never have come, and the DN half of ``wide`` would have stayed at
0. The timer run and the pump bench hold each clock high for 10.8 ns, so neither showed
it. The old delays, 6.9 ns at ss, had about 1 ns to spare.

Each clock delay is now started by a kit flip-flop (dfrbp_1) clocked by its clock with D
tied high. Its Q_N drives the pMOS and the clearing nMOS of the ramp, and the threshold
stage's output resets it. The delay therefore runs to its end whatever the clock's high
time, and the ramp clears 0.5 to 1 ns after the delayed edge, well before the next
comparison. The flip-flop adds 0.3 to 0.55 ns to the delay, which the resistor's length
takes back. The clock delay alone reads the same delay with a clock high for 5 ns and for
20 ns, and the timer run at ss reads the same leads, 6.3 ns for ``wide`` and 7.5 ns for
``ref_miss``, with the clocks high for 7.5 ns as for 10.8 ns.

The ramp that charged only while its clock was high came from an earlier fix, which removed
a plain RC section's dependence on the clock's history (failure note on the late clock).
