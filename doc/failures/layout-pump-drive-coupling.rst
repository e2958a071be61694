Extracted pump drives coupled UP to DN
======================================

With the extracted cell in the model bench, the charge sweep at tt read UP and DN gains of
75.2 and 77.1 uA, gains 7.9 % apart and a static offset of -0.94 ns, against 82.3 and
79.3 uA, 3.8 % and -0.48 ns on the schematic. The spur estimate rose from -37.5 to -27.3 dBc
at tt and to -20.1 dBc at ff.

First diagnosis, wrong: the UP switch node ``up_x`` carries 112 fF of wiring against 45 fF on
``dn_x`` (most of it inside the wide UP cascode M16), and ``up_bx`` 85 fF against 49 fF, and
the sweep with the wiring capacitors of the six switch and source nodes removed read -0.52 ns
and 3.3 %. Redrawing the switch rows so that the switch nodes of both sides leave them into
one channel moved ``up_x`` only from 112 to 106 fF.

Reading the sweep one control voltage at a time (model bench at tt, then single-level decks
with groups of wiring capacitors removed) showed two separate things:

- The offset is largest at the low end of the window (0.45 V), on the schematic too (-0.48
  ns); extraction took it to -0.84 ns there.
- At 0.85 V the DN gain read 95.6 against 89.3 uA UP (6.8 %, schematic 0.9 %). Removing
  the switch nodes' wiring capacitors, one node at a time or the DN ones together, left it at
  5.2 to 7.1 %; removing those of the control half's nets alone brought it to 0.8 %, and
  removing only the 14 capacitors between UP and DN drive nets to 3.2 %. The control half ran
  ``up`` beside ``dn`` (17.3 fF) and ``up_g`` beside ``dn_g`` (11.9 fF) along the gate
  channel of the OR gate and the leg switches, so each DN edge kicked the idle UP drive.

Fix: in the control half's channels UP drives take the first slots and DN drives the last,
each an empty slot from the other nets; in the output half the gates under a row run UP
drives, the rest, then DN drives, and a drive track stands one track farther from a track of
the other drive or of a bias. Extracted again, the wiring between UP and DN nets (drives and switch nodes) fell from 59.9 to 25.0 fF
and the single-level sweep at 0.85 V read 88.6 and 90.7 uA, 2.4 % apart.

Not fixed: ``up`` still runs 11.3 fF along the DN mirror's bias ``vbn``, because the first
interface pins cross the nfet mirror row (moving them over the switch rows found no free
height there), and the gate nets' load to the rails (taking it out gave 4.0 %).
