Idle-node buffer could not carry the idle side at the window ends
=================================================================

In the ten-sample pump run at tt (schematic), sample 1 read 108.1 uA (DN) and 106.7 uA (UP) of base current at 0.45 V, against 101.8 to 104.3 uA at 0.85 and 1.25 V, and so missed ``pump_base`` (14.3 %) and ``pump_knee`` (114.3 uA) in its 10.5 uA bias run.
The operating point of that sample has the PFD resting with UP asserted, so each transient starts from an endless UP pulse, during which the DN sink pulls its 100 uA from the buffer node.
At 0.45 V only the pMOS half of the buffer works, and a five-transistor OTA can source no more than its tail, which was 100 uA.
The buffer node sat at 0.20 V with ``out`` at 0.45 V, which left 0.16 V across the DN mirror and cut it to 96.6 uA.
As the node recovered after the first reset and the mirror drain rose, ``vbn`` rose by about 8 mV and settled with a time constant near 60 ns, so the leads at 0.45 V read high on both signs.
Without mismatch the node also drifted during the bench's 21 ns leads, to 0.60 and 0.31 V in a scratch transient of the nominal deck.

Both buffer tails are now 200 uA (40 units in M40 and 20 in M47), so the half that works alone at either end of the window can carry the idle side's 100 uA with margin.
The operating point of sample 1 then puts the node at 0.34 V, and the DN mirror carries 99.6 uA.
The node still moves during long pulses, to 0.56 and 0.36 V over the 21 ns leads of the nominal deck.
In the ten-sample run at tt, sample 1 read 7.8 % and 107.8 uA, with its 0.45 V leads within 1.5 uA of its 1.25 V leads, and the nominal deck read 7.3 % (6.98 % before).
Its boost at 10 ns in the 9.5 uA bias run fell from 402 to 397 uA, because the kick had lifted the boost as well, so it now shows the same short boost as samples 5 and 7, which this change does not address.
