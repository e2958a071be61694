PFD reset resistor runs away at ff
==================================

The settling run at ff with ``pdvc_pump`` settled by 1.2 us, then at 2.05 us the PFD kept UP
and DN high after both had risen, and ``vctrl`` fell to the rail. With the PFD's internal
nodes saved, a batch run of the same deck to 2.06 us showed the cause: 1.4 ns into an UP
pulse, with ``dn_raw`` still low, the reset node ``reset_rc`` jumped to 47 V in one step and
climbed at about 150 V/ns to 500 V, while ``both`` sat at -1.2 V. The reset inverters never
switched, so ``clear_b`` stayed high. The node is the far end of the kit's xhigh_po resistor
R1 (0.35/1.6) from ``both``. Its model is a behavioural resistor whose value depends on the
voltage across it, and once a time step lands the node far off, the resistor no longer pulls
it back. The pump bench at ff met the same error in an operating point of the pump's own
xhigh_po resistor R1 (an overflow in that model's body expression), which it survives
through gmin stepping.

R1 is now a high_po resistor of 0.35 by 10.5 um (11.4 kOhm at tt, against 11.6 kOhm for the
xhigh_po it replaces), whose model has no voltage coefficient. With it the same batch deck ran
to 3 us with ``reset_rc`` at most 1.51 V, and the pump bench's rows, PFD rows included, read
as before at tt, ss and ff. The other xhigh_po resistors of the PFD are 9.6 and 11.8 um long,
so their model turns negative only above about 130 V across them.

R1 was later lengthened to 0.35 by 22.5 um, because the reset pulse reaching the drawn pump
was too short (failure note on the short reset pulse).
