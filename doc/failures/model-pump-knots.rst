Model pump stopped at its second knot
=====================================

The model of the settling run at tt, started from the transistor run's state, settled in
1.34 us against 0.54 us on transistors, and its ``vint`` rose 6 mV over the first two
comparisons against 42 mV. Each of those was an UP pulse of about 15 ns, which should
carry about 4 pC into C1. The model's pump moves from one knot of the ``pump_q`` table to
the next on a scheduled event that carries the PFD's generation count. The count only
changed at the start and end of a pulse, so the second breakpoint of a pulse wrote an
unchanged value, no event fired, and the pulse kept its second segment's current to its
end. Every pulse past the second knot lost the rest of its charge, most of the boost among
it. The model bench's cold starts at tt were hit as well. With the parameters of the last
clean-clone run, every one of the seven N.f locked in the same time with and without the
boost (17.5 us at worst).

Each breakpoint now takes a new generation. An isolated 8 ns and 15 ns pulse on the tt
test table now delivers the table's charge (1.372 pC and 4.451 pC, both signs), and the
model of the tt settling run settles in 0.59 us against the transistors' 0.54 us. The same
cold starts now lock in 18.0 us at worst with the boost and 17.5 us without it.
