MIM top plate taken from the wrong metal4
=========================================

The first pump half failed LVS with the top plate of C1 on a net of its own, and both DRC
decks reported metal4 spacing (m4.5ab, met4.5b) above the capacitor. The script took the
top plate as the bounds of all metal4 in the generated cell, but the generator also draws a
metal4 strip over the via3 row of the bottom plate. The bounds reached past the plate, and
the riser started above the plate's real edge, 0.33 um clear of it.

The top plate is now read from the capacitor contact layer alone, and the riser starts
1 um inside the plate. The half then passed LVS and both DRC decks.
