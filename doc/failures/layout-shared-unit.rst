Equal units asked for by both halves
====================================

The first build of the whole cell stopped in the control half with Magic's message that it
cannot place a cell on an exact copy of itself. Both halves generate their units in the
same scratch cell at the origin, and the control half asked for a unit equal to one the
pump half had made (C6 has the sides of C1), so the generator placed a second instance of
the same cell on the first.

``make_unit`` now keeps every unit it has made and returns the same one for equal
parameters, so no generator call is repeated.
