Ten-cycle run at ff started with a wrapped PFD
==============================================

At ff the bench chose band 7 for 1000 MHz. The reference was placed 2 ns ahead of the
first pumped divided edge, after a model of the tristate PFD, fed the edges of the run
with the pump held off, reported it idle there. In the ten-cycle run ``vctrl`` fell from
0.94 V to 0.58 V within two cycles of closure, as a DN pulse from the divided edge before
closure to that reference edge (22.7 ns) would give. The PFD's outputs were not saved in
that run. In bypass the logic runs band 8, which at ff is faster than band 7, so the PFD
had most likely paired each divided edge with the reference edge after it (see Loop
started with a wrapped PFD state). The edge model did not reproduce that history, and at
tt and ss, where band 8 is the slower band, the same placement had worked.

The step's sign now follows the pairing directly. A divided clock slower than the
reference before closure gives a lag, a faster one a lead, and where the two match, band
8's speed against the chosen band decides. The edge model was removed.
