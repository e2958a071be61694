Wiring in parallel with the step capacitor
==========================================

The first extraction of the control half gave 26 fF between the ramp and the bottom plate
of C3. That capacitance sits exactly in parallel with C3 (53.8 fF), so it would have moved
the knee, which is vdd times C3 over the ramp current, by about half. The two nets had
neighbouring metal4 spines, neighbouring tracks in the capacitor channel and neighbouring
risers beside the capacitors.

The ramp now keeps an empty slot on each side wherever wires run side by side, with a supply
as its next neighbour in a channel, and the bottom plate goes to the far end of every
channel and of the spine field. The ramp's spine is the one nearest the rows, which shortens
its tracks. The coupling fell to 4.0 fF, of which 2.6 fF appear in a lone 5 um capacitor
extracted by itself, and the ramp's wiring fell from 87 fF to 64 fF. The empty slots cost
3200 um2 of the half's area.
