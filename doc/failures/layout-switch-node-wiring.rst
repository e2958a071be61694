Extracted pump switch nodes unequal
===================================

With the extracted cell in the model bench, the charge sweep at tt read UP and DN gains of
75.2 and 77.1 uA, gains 7.9 % apart and a static offset of -0.94 ns, against 82.3 and
79.3 uA, 3.8 % and -0.48 ns on the schematic. The spur estimate rose from -37.5 to -27.3 dBc
at tt and to -20.1 dBc at ff, and the closed loop at ff slipped cycles. The UP switch node
``up_x`` carries 112 fF of wiring (36 fF to ``up_s`` and 19 fF to ``vcp`` beside the UP
cascode columns) against 45 fF on ``dn_x``, and the UP boost node ``up_bx`` 85 fF against
49 fF on ``dn_bx``. The same sweep with only the wiring capacitors of the six switch and
source nodes removed read -0.52 ns and 3.3 %, and with every wiring capacitor removed 81.4
and 78.3 uA.

Not fixed yet. The UP cascode array and its switches are to be drawn so that ``up_x`` and
``up_bx`` leave their rows on short straps away from the source columns, with the DN side
matched to them, and the sweep rerun on the extraction.
