The kit's full adders missed setup at the slow corner
=====================================================

With the stock flow's adder map, Yosys built every adder and comparator from the kit's
full-adder cells. In a routed run of ``waspclk_ctrl`` alone, before the register block was
added, the sequencer's band choice missed setup at the slow corner (ss, 100 C, 1.60 V) by
4.95 ns against the divided clock.

The cause is the carry chain: each full adder's carry is slow at the slow corner, and the
comparison ripples through all of them inside one divided period.

We left ``ADDER_MAP_FILE`` empty in ``flow/config.mk``, so abc builds the adders from gates.
Synthesis of the same block went from 6.2 ns short to 1.1 ns to spare (unplaced, slow
corner) for about 7 % more cell area, and the RTL is unchanged. The flow bench then read
0.631 ns of setup slack at slow and 0.123 ns of hold slack at fast with the divided clock at
12.2 ns (clean-clone CI run of 9260072, routed logic).
