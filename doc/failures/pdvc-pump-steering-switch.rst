PDVC leg could not reach the pMOS boost references
==================================================

The leg of the merged cell was first steered to the UP and DN boost references through pMOS switches driven by ``up_bg`` and ``dn_bg``.
The kit's pMOS threshold is near 1 V, so a reference diode carrying 175 uA sits near 0.6 V, and a pMOS switch with its source there never turned on.
The scratch one-pulse transient at tt (schematic, ``vint`` held at 0.85 V) read at most 20 uA of boost 15 ns into a 22 ns pulse.

The steering switches are now nMOS with their gates at full supply.
The same transient then read about 445 uA before the clamp was mended (see the note on the clamp tail).
