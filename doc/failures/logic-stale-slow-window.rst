False loss of reference after a modulus change
==============================================

The control check raised ``ref_lost`` in a state with a live reference, right after
``n_int`` moved from 28 to 18 in bypass. The one-period window is used only while the
divided clock is measured slower than 28.6 ns, and that measurement was restarted on a
change of band or preset but not of the modulus. The divided clock went from 31 MHz to
49 MHz while the logic still took it as slow, and an empty divided period set the flag.

The measurement now restarts whenever ``band``, ``preset`` or ``mod`` changes, and stays
off while the pump runs. It needs three reference steps on the new setting before the
one-period window is used again.
