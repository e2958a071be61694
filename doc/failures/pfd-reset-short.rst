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

Not traced: why the pulse at the pump is about 0.1 ns shorter on the extraction. The PFD
itself is simulated from its schematic in both runs, and its outputs are inv_4 cells, so
the extra wiring on ``up`` and ``dn`` (82 and 74 fF) should move both edges alike.
