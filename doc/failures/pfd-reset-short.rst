PFD reset pulse short at the drawn pump
=======================================

With the extracted ``pdvc_pump`` in the model bench, the reset pulse that reaches the pump
(the width of the shorter of UP and DN when the edges are aligned) read 0.50 ns at tt,
0.76 ns at ss and 0.30 ns at ff, against 0.59, 0.84 and 0.42 ns on the schematic with the
same PFD. The charge per comparison at 0.85 V then bent within 0.2 ns of zero error: going
from 0 to +0.2 ns it rose about 8 fC more than on the schematic at tt. The spur
estimate read -26.4 dBc at tt and -14.3 dBc at ff, where the MASH pattern sits on that
bend.

A single-level sweep deck at tt with the PFD's reset resistor R1 lengthened from 10.5 to
16.3 um read a reset pulse of 0.59 ns at the pump and a bend of about 3 fC against the
schematic. R1 is now a
high_po of 0.35 by 22.5 um (about 24 kOhm), so that the pulse at the drawn pump is 0.69,
1.02 and 0.44 ns at tt, ss and ff (model bench on the extraction, this version). The spur
estimate then read -29.7, -34.2 and -26.7 dBc at tt, ss and ff on the extraction and
-39.4, -35.8 and -36.2 dBc on the schematic; the extracted figures still miss and are
listed.

Traced since, by single-level sweeps of the extracted cell at ff, 0.85 V with one suspect
removed at a time (42 runs, the cell before the boost share): the pulse is short because
of 214 fF of extracted wire on ``up``, ``dn``, ``up_b`` and ``dn_b``. Removing only that
wire gives 0.544 ns, the schematic's width, as do inv_8 drivers in the PFD (0.533 ns).
Inside the short pulse the UP switch node does not settle. ``up_g`` rises about 0.2 ns
after ``up_bg`` falls (its NOR has a 4 um pull-down and 113 fF of wire), the edge lifts
``up_x`` about 180 mV above its idle level, and ``up_x`` needs about 0.6 ns to come back.
Removing all wire on the eight drive nets brings the departure from a straight line
within 0.5 ns of zero error to 1.04 fC at 0.85 V and 1.06 fC at 1.25 V, as on the
schematic (1.23 and 1.06 fC). Holding the boost and steering switches still changes it by
0.2 to 0.6 fC only, though it removes about 25 fC of offset charge into ``vint`` per
comparison and most of the memory between comparisons.

R1 at 35 um (0.58 ns at ff) gave 1.89 fC at 0.85 V but 3.14 and 2.75 fC at 0.45 and
1.25 V on the present cell. It would also lengthen every locked pulse by 0.14 to 0.27 ns,
toward the PFD's timers, which already fire in lock at ff (see the pending list), so R1
stays at 22.5 um. The fix that the sweeps point to is in the layout: drivers for the
switch gates placed beside the switches inside the cell, so that the PFD drives short
inputs. It is not built yet.
