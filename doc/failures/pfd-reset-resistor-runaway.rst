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

Not fixed yet. The reset delay is to be built without a behavioural resistor (an inverter
or current-starved delay, or a poly resistor of another kind checked at ff and -40 C), and
the ff loop rerun past 3 us.
