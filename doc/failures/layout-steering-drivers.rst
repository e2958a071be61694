Steering drivers lengthened the PDVC's timing nets
==================================================

The leg switches M79 and M80 got drivers of their own in the control half (M131 to M142), so
that ``up_g`` and ``dn_g`` no longer cross the halves. They were first drawn at both ends of
band 4, the UP driver left of the pulse OR and the DN driver right of it. The cell passed
DRC and LVS, and the charge sweeps improved, but the drawn bench's ``drawn_boost`` at ss fell
from 448.3 to 426.1 uA (``signoff run signoff/pdvc_pump.toml``, still above its 400 uA). A
single-level sweep of long errors at ss, 0.85 V (the model bench's pump deck, extracted
cell, knee read as in ``sweep_figures``) put the knee 0.07 ns later on the UP side and
0.09 ns later on the DN side, and at tt 0.06 and 0.11 ns later.

The new nets made both channels of band 4 taller and pushed the OR and the preset switches
to the right. ``idle`` grew from 72.4 to 85.9 fF, ``busy`` from 63.5 to 74.0 fF and ``leg``
from 61.2 to 72.8 fF, so the ramp started later and the leg reached the references later.

Two other places were tried:

- At the right end of band 5, above the leg switches, ``idle``, ``busy`` and ``leg`` came back
  to within 2.0 fF of their old values and the knee at ss moved by 0.01 ns or less. But
  ``up`` and ``dn`` had to reach band 5 and grew from 84.6 and 74.4 to 106.6 and 95.5 fF,
  with 10.8 fF between ``up`` and ``bottom``. The reset pulse at the pump fell to 0.379 ns
  and the departure at ff, 0.85 V rose to 3.27 fC.
- With the drivers at the right end of band 4, the interface pins of ``up`` and ``dn`` were
  moved up to the p_cascode row of the pump half and over band 4 of the control half. The
  drive inputs fell to 74.6 and 69.7 fF and the reset pulse rose to 0.438 ns, but ``up``
  then ran over the UP cascodes with 4.2 fF to ``up_x``, and the departure at ff, 0.85 V
  rose from 2.59 to 2.80 fC. That pin plan also left a notch of 0.25 um between the two
  strap pieces of ``dn`` at the jog (met3.2).

Fix: the drivers stand at the right end of band 4, past the OR and the preset switches, in
their own pMOS ring and at the end of the nMOS segment, and the interface pins stay where
they were. The channels of band 4 are still taller, so ``idle``, ``busy`` and ``leg`` read
82.5, 69.7 and 72.1 fF. The knee at ss is now 0.04 ns later on the UP side and 0.03 ns on
the DN side than before the drivers, and at tt 0.04 and 0.02 ns, but at ff it is 0.10 ns
later on both sides, which is not mended.

In a clean-clone CI run at dcf2d03 the cell with the drivers at the right end of band 4
read a departure of 1.76, 2.27 and 2.54 fC and a spur of -31.8, -29.3 and -29.3 dBc at tt,
ss and ff (2.68, 2.41 and 3.65 fC and -27.2, -29.8 and -24.2 dBc before). That run also
had the PFD's one-shot timers (failure note on the one-shot timers). Its fourth mismatch
sample at tt read 110.007 uA 4 ns into a pulse (base error 9.13 %), over the 110 uA of
``pump_knee``, where the worst sample had read 109.30 uA without the drivers. The new
devices change the cell's device list, so the fixed-seed samples are not the same draws. The cell is back to its form before the drivers, and the drawn form is
kept on the branch ``steering-drivers``. It needs about 0.5 uA more margin at 4 ns before
it can come back.
