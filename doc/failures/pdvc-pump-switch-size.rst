Wide pump switches cost a quarter of the small-signal gain
==========================================================

The merged cell first kept the old output and idle gates (20/0.15 nMOS with 40/0.15 pMOS on each side) and 60/30 um boost gates.
In the charge sweep the base current runs 90 uA, yet the net charge grew by only 68 uA (UP) and 63 uA (DN) per second of phase error at 0.45 V, so the model bench read a base bandwidth of 0.59 MHz against the 0.7 MHz row, a gain gap of 7.7 % and a static offset of -1.28 ns at tt (schematic).
The lost charge grew with the pulse and shrank with the gate width in scratch sweeps at 0.45 V, while a buffer tail of 200 uA in place of 100 uA moved the gains by under 4 uA, so the capacitance of the switched nodes sets the loss rather than the buffer.

The output and idle gates are now a quarter of their old width (5/0.15 nMOS, 10/0.15 pMOS) and the boost gates a third (20/10 um).
The model bench at tt (schematic) then read 80.4 and 77.3 uA, a gap of 3.98 %, an offset of -0.43 ns and a base bandwidth of 0.702 MHz.
