Layout of pdvc_pump
===================

The PDVC and charge pump are drawn as one cell by a Magic Tcl script, ``layout/pdvc_pump.tcl``.
It places the kit's own device generators and wires them with plain rectangles, so every
device is a PCell of the sky130A Magic technology and extracts as the kit's model. Until the
merged schematic settles, the script draws ``pdvc_pump_trial``, a piece that the merged cell
keeps: the pump's DN sink with its cascode and one MIM capacitor.

Trial cell
----------

The trial is the 1:10 cascoded sink of the pump. Its schematic is
``tests/cases/pdvc_pump_trial.spice``.

==========  ===========================================================
port        use
==========  ===========================================================
``iin``     reference current in, the mirror gates
``vcas``    cascode gate bias, on the capacitor's top plate
``out``     sink output
``vss``     ground, the only net that taps the substrate
==========  ===========================================================

The mirror devices (W 16 um as two 8 um fingers, L 4 um) stand in one row with the reference
in the middle, five outputs on each side and a dummy at each end. The cascodes (W 3 um,
L 0.15 um) stand in a second row, each above its own mirror device. The rows are routed as
follows:

- the mirror gates run in first metal under the mirror row, and the cascode gates under
  the cascode row
- every device column carries via1 over its whole length and a second-metal strap
- the output tail nodes are joined by a third-metal bus over the channel between the rows
- ``iin`` and ``out`` are third-metal buses above the cascodes
- a p+ guard ring with first metal all round encloses both rows and carries ``vss``
- the 20 um by 20 um MIM capacitor is placed beside the ring, with ``vcas`` reaching its top
  plate on fourth metal

Every dummy has its gate, source and drain tied at its own gate contact and strapped to
``vss``.

Results
-------

``make layout`` writes ``build/layout/pdvc_pump_trial.gds``, with its ``.mag`` files in
``build/layout/pdvc_pump_trial/``, and the checks run through ``signoff run signoff/pdvc_pump.toml --only
drc,lvs,pex`` on that GDS.

==========================  ===================================================
check                       result on the extracted trial cell
==========================  ===================================================
DRC, KLayout deck           no violation
DRC, Magic full rules       no violation
LVS (Magic and Netgen)      5 devices and 4 ports match
area                        4043.2 um2
wiring capacitance          191 fF (capacitance only)
==========================  ===================================================

The picture is made by ``layout/render.py`` with the kit's layer properties.

Generators
----------

The kit's procedures are called through ``magic::gencell sky130::<device> <instance>
<parameters>``, which places the new cell with its lower left corner at the box. The script
generates each device once in a scratch cell and places it again with ``getcell <cell>
child 0 0 parent <x> <y>``, so that every unit of a mirror is the same cell and sits on its
origin.

The calls that work in the trial:

=====================================  =====================================================
generator                              parameters
=====================================  =====================================================
``sky130_fd_pr__nfet_01v8``            ``w 8 l 4 nf 2 m 1 guard 0 topc 0 botc 1``
``sky130_fd_pr__nfet_01v8``            ``w 3 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1``
``sky130_fd_pr__cap_mim_m3_1``         ``w 20 l 20 nx 1 ny 1``
``sky130::guard_ring``                 ``psd``/``psc`` on ``psub``, ``full_metal 1``, ``viag*``
                                       under 100 with the kit's rule set merged in
=====================================  =====================================================

Note the following about these generators:

- ``w`` is the width of one finger. A schematic device of W 16 um and nf 2 is drawn as
  ``w 8 nf 2``. LVS merges the fingers and the parallel units, so the schematic keeps
  ``m`` for the ten output units.
- With ``guard 0`` a device has no tap of its own. The trial relies on the shared ring, so
  the ring must enclose every nfet of the cell.
- Below an L of 0.26 um the gate contacts alternate between the ends of the fingers. With
  one finger and ``botc 1`` the contact is at the bottom. A cascode with more fingers must
  be wired at both ends.
- The generator gives no terminal labels. The script reads the first-metal shapes back from
  the saved cell, joins touching tiles, and takes the tall ones as source and drain columns
  and the flat ones as gate contacts.
- The first-metal column is 0.23 um wide, narrower than the 0.26 um that via1 needs, so the
  script widens it where it places via1.
- ``sky130::guard_ring`` draws mcon rows that meet at the corners closer than mcon.2
  allows. We stop each row 1 um short of a corner and paint a continuous first-metal ring
  over the rows.
- The MIM capacitor's top plate (fourth metal) is its first terminal in LVS, so the
  schematic lists the ``vcas`` plate first (``XC1 vcas vss ...``).
- Only ``vss`` may tap the substrate. A second ground with its own tap is shorted to it in
  extraction.

Merged cell
-----------

The merged cell takes the trial's procedures once ``xschem/pdvc_pump.sch`` is final. It
will need:

- a branch for ``pdvc_pump`` in the script's cell switch, drawing the PDVC, the UP and DN
  mirrors and switches, the OTA buffer and its reservoir capacitor with the same procedures
- pfet mirrors for the UP side in an nwell, with an n+ ring tied to ``vdd``
- the labels ``up up_b dn dn_b en ipump ipdvc out vint vdd vss`` on metal in the top cell, in
  the order of the schematic
- the ``layout`` key of ``pdvc_pump`` in ``signoff/pdvc_pump.toml`` set to
  ``build/layout/pdvc_pump.gds``, and the drawn boost row run on the extracted netlist
- its picture rendered into ``doc/plots`` by ``layout/render.py``
