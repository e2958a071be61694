Idle-node buffer lost the window ends
=====================================

The buffer was first a pair of five-transistor OTAs with standard-Vt current-mirror loads (pMOS 8/1 over the nMOS pair and nMOS 4/1 under the pMOS pair).
At 50 uA a branch, the pMOS load diode needs about 1.3 V, which left the nMOS input pair in triode with its input at 1.25 V, and the nMOS load did the same to the pMOS pair at 0.45 V.
The operating point at tt (schematic, cell alone) put the buffer node at 1.13 V with ``out`` at 1.25 V and at 0.49 V with ``out`` at 0.45 V.

Both loads are now low-Vt devices of 16/1, and the pMOS tail mirror is low-Vt as well.
The same operating point then gave 1.235, 0.846 and 0.462 V at 1.25, 0.85 and 0.45 V, within 17 mV at tt, ss and ff.
