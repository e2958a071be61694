PFD timers spread 2:1 over the corners
======================================

The PFD-alone timer run of the model bench read ``wide`` firing at a lead of 3.75, 5.24
and 2.75 ns and ``ref_miss`` at 4.75, 6.74 and 3.25 ns at tt, ss and ff. The longest
locked lead reaches 3.44 ns at ff, so in the model's locked run ``wide`` rose 192 times
and ``ref_miss`` 15 times in 10,000 comparisons there. Longer delays of the same kind would
have pushed ss far past the plan's values.

The clock delay alone (inverter, pMOS, xhigh_po and a 7 by 7 um MIM capacitor, two
inverters) read 4.98, 6.87 and 3.53 ns at tt, ss and ff. The sign-off corners take the
resistors and the MIM capacitor to the same side, high and high at ss, low and low at ff.
Operating-point and AC runs of the single devices read:

==========================================  ========  ========  ========
device                                      tt        ss        ff
==========================================  ========  ========  ========
xhigh_po 0.35 by 9.6 um                     70.6 k    81.1 k    60.0 k
MIM 7 by 7 um                               102 fF    117 fF    89 fF
nMOS gate 10 by 2 um, 0.9 V                 152 fF    149 fF    154 fF
==========================================  ========  ========  ========

RC therefore moved by +32 % and -26 %. The xhigh_po read the same value at -40, 27 and
125 C, so temperature does not offset the process at ss or ff.

Three changes to the old delay did not help enough (delay alone, ratio of the ss delay to
the ff delay):

- an nMOS gate as the capacitor gave 1.67, because the gate is depleted below its
  threshold and the threshold falls at 125 C
- a skewed inverter as the threshold stage gave 1.42, against 1.46 for the kit inverter
- kit delay cells in the data path subtract a gate delay that grows at ss, but the RC
  delay must then grow by the same amount to hold the lead, and about 2 ns of cells would
  take under 0.5 ns off the spread

The capacitors of both clock delays and of the missing-edge timer are now pMOS gates of 10
by 2 um, and the threshold stages are kit NOR3 gates with tied inputs, which trip lower on
the ramp. At tt the delay then moves by under 0.1 ns between 1.71 V at 125 C and 1.89 V at
-40 C. What is left is the resistor's 15 %, partly offset by the PFD's reset path, which
is slower at ss and shortens the lead that reaches a flip-flop. The clock delays are also
one-shots now (failure note on the divided clock's high time). The timer run
(``pfd_timers`` of ``bench/blocks.py``, PFD alone) in the model bench at each corner, on
the version that put the one-shot timers back after they had been taken out for a
settling-run fault (failure note on the one-shot timers), reads:

========  ==============  ==============  ==================  ==================
corner    wide, before    wide, now       ref_miss, before    ref_miss, now
========  ==============  ==============  ==================  ==================
tt        3.75 ns         5.75 ns         4.75 ns             6.75 ns
ss        5.24 ns         6.25 ns         6.74 ns             7.25 ns
ff        2.75 ns         4.75 ns         3.25 ns             5.75 ns
========  ==============  ==============  ==================  ==================

The run takes each figure halfway between the last lead that did not set the flag and the
first that did, in 0.5 ns steps. Runs with 0.2 ns steps on one sign are in Changes to the
plan, "PFD timers".
