Clamp tail lifted its own bias line
===================================

The boost clamp was first a 35-unit tail (4/2 each) on the ``ipdvc`` diode line, which also set the ramp current.
Each time the leg took over, the tail moved from deep triode to saturation, and the released channel charge raised the gate line by about 30 mV for tens of nanoseconds.
The clamp then read 230 to 250 uA of leg current against 175 uA, so the boost reached 445 to 490 uA, and the ramp current moved with it.
A second kick came from the ramp source, whose drain reaches the supply on long pulses, and raised ``pgate`` by about 20 mV.

The clamp tail now sits under a cascode and has its own diode with a 5 pF MIM capacitor, fed from a second pMOS diode, so neither the ramp current nor the replica current sees it.
Its units are 0.5/1, small enough that the charge they release moves the leg current by under 3 % (42 units, because narrow units carry less than their width suggests).
The cascode gate has 0.5 pF and ``pgate`` 1 pF of its own.
The scratch transient at tt, ss and ff (schematic) then read 178 to 184 uA of leg current 10 ns into the pulse and 180 to 181 uA at 20 ns.
