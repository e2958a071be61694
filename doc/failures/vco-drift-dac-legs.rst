Cutting every DAC leg against the drift lowered Kvco
====================================================

Band 8 at 0.85 V moved 4.2 % from -40 to 125 C at ff. A longer degeneration resistor in
the ``ibias`` diode's source raises the fixed legs' current and makes it fall faster with
temperature, so we took R2 from L 36 to 46 um and cut every DAC leg, fixed and V-to-I alike,
to 0.866 of its width (unit leg 0.42 um) to bring band 8 back to its frequency.

The vco bench (``signoff sim``, schematic) met every vco row at tt, ss and ff:

=======  =========  ====================  ===========  ================  ===========
corner   drift      band 8 at 0.85 V      against      band 8 gain       against
                                          main                           main
=======  =========  ====================  ===========  ================  ===========
tt       0.54 %     927.57 MHz            +0.66 %      166.7 MHz/V       -14.3 %
ss       1.60 %     869.92 MHz            -0.04 %      112.7 MHz/V       -15.3 %
ff       1.76 %     988.31 MHz            +1.17 %      228.6 MHz/V       -12.6 %
=======  =========  ====================  ===========  ================  ===========

The gain is the change of band 8 from 0.45 to 1.25 V over 0.8 V, and main's figures come
from the clean-clone CI run. The V-to-I legs were cut with the fixed legs, so Kvco fell by
the same share. The loop's bandwidth scales with Kvco, so the 0.760 MHz at 100 uA at ss
would drop to about 0.64 MHz against the 0.7 MHz row. That is arithmetic, not a model
run. We took the change back.

With the V-to-I legs left at full width and only the fixed legs cut, scratch runs outside
the project read 3.2 % at ff with band 8 still 1.9 % high. The V-to-I current then keeps its
full share, and it rises by about 9 % over the range. The next form degenerates the V-to-I
reference as well.
