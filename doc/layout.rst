Layout of pdvc_pump
===================

The PDVC and charge pump are drawn as one cell, ``pdvc_pump``, by the Magic Tcl script
``layout/pdvc_pump.tcl``. It places the kit's own device generators and wires them with plain
rectangles, so every device is a PCell of the sky130A Magic technology and extracts as the
kit's model. The cell is made of two halves side by side:

- ``pdvc_pump_out`` on the left holds the pump: its bias, the DN sink and UP source with
  their switches, the switch drivers and the two boost output pairs
- ``pdvc_pump_ctl`` on the right holds the PDVC with its references and preset, the clamp
  tail bias and the idle-node buffer with its reservoir

The one script holds the helper procedures, listed with their arguments at its top, the
procedures of both halves and the top cell. ``make layout`` writes
``build/layout/pdvc_pump.gds`` with its ``.mag`` files in ``build/layout/pdvc_pump/``, and
renders the picture below with ``layout/render.py``.

.. image:: plots/pdvc_pump_layout.png

Floorplan
---------

==================  =====================  ==========================================
cell                size (um)              placed
==================  =====================  ==========================================
``pdvc_pump_out``   215.8 by 199.5         at the origin
``pdvc_pump_ctl``   253.6 by 222.1         20 um right of the pump half
``pdvc_pump``       489.4 by 222.1         top cell
==================  =====================  ==========================================

Each half has a vss rail along its bottom and a vdd rail along its top, 3 um of metal2 or
more. The ten nets between the halves leave each half on a metal3 pin, 1.2 um high, on the
facing edge, in this order from the bottom: ``vss up dn up_g dn_g vbuf out up_ref dn_nref
vdd``. The top cell reads the pins back from the labels of each saved half and joins every
pair with metal3 out of both pins and a metal4 jog in the gap. The right half starts with its
vss rail level with the left one and moves up or down until no two straps of different nets
come closer than 1.6 um, so either half can move its pins without a change to the top cell
(the present halves need no move). The vss and vdd rails of the halves are also joined in
metal2, 3 um wide, which no strap uses in the gap.

The ports are labelled in the top cell, in the order of the schematic:

=================================================  ==========================================
port                                               labelled on
=================================================  ==========================================
``up``, ``dn``, ``out``, ``vdd``, ``vss``          the metal3 strap between the halves
``up_b``, ``dn_b``, ``en``, ``ipump``, ``vint``    metal3 at the left edge of the pump half
``ipdvc``                                          metal4 at the top edge of the control half
=================================================  ==========================================

Pump half
---------

The pump half is drawn from one table, ``pump_devices``, that gives each device's generator,
W and L of one schematic unit, its unit count, the fingers of a unit and its three nets. A
change of size or count is a one-line edit of that table. A switch wider than 6 um is drawn
as parallel units, which LVS merges.

The nfet rows stand in a p+ guard ring on vss and the pfet rows in one nwell with an n+ ring
on vdd. From the bottom:

================  =======================================  ===============================
row               devices                                  unit
================  =======================================  ===============================
``n_mirror``      M3, M9, M2, M13, then M90                16/4 as 2 fingers; 25.6/0.8 as 2
``n_cascode``     M4, M10, M1                              3/0.15
``n_switch``      M5, M7, M18, M20, M84, M86, M91, M93     one finger, 6 um at most
                  and the nfets of the drivers
``p_switch``      M6, M8, M17, M19, M83, M85, M92, M94     one finger, 6 um at most
                  and the pfets of the drivers
``p_cascode``     M16, M12                                 16/0.15
``p_mirror``      M15, M11, M14, then M82                  96/2 as 4 fingers; M14 as 2;
                                                           86/0.5 as 4 fingers
================  =======================================  ===============================

In the switch rows the switches are grouped with the drivers of their gates, and the
switches of one switch node stand side by side, so that ``up_g``, ``dn_g`` and the switch
nodes stay short. The two switch rows face each other: the nfet switch row leaves downward
with its drains and the pfet switch row with its sources, so all four switch nodes (``up_x``,
``up_bx``, ``dn_x``, ``dn_bx``) meet their switches in the one channel between the rows and
each reaches its cascode or boost mirror through one spine.

Every matched group is an array with its units split evenly about the centre and a dummy of
the same unit at each end, for example ``dummy, M3 x5, M9, M2, M13, M9, M3 x5, dummy``. A
dummy has its gate, source and drain tied at its gate contact and taken to the rail of its
row. The resistor R1 stands inside the p+ ring left of the rows, and C1 left of the ring with
its bottom plate on the vss rail.

The wiring follows one scheme for every row:

- every source and drain column leaves its row in metal2 from its nearer end, with via1
  over 1 um of the column, toward the channel below (the row's downward terminal) or above
- every gate leaves downward in metal1 from its contact
- a channel holds metal3 tracks, from the top: the upper row's downward nets, its gates,
  then the lower row's upward nets, so verticals of different kinds never meet
- in the gate tracks under a row the UP drives (``up``, ``up_b``, ``up_g``, ``up_bg`` and
  the drivers' inner nodes) come first and the DN drives last, and a track of one drive
  stands a track farther from one of the other drive or of a bias (``vbn``, ``vbp``,
  ``vcp``, ``ipump``, ``nref``, ``pref``, ``copy_s``), because the two drives switch at
  different times and the biases must stay still
- a net with more than one track, a pin or an exit has its own metal4 spine, placed near
  the middle of its lanes and moved sideways until it clears every other spine
- pins and exits cross the half in metal3 over the rows, which carry no metal3
- a tap line of diffusion and local interconnect runs above and below every row and joins
  its ring, because the rings alone leave rows farther than 15 um from a tap (LU.2, LU.3)

Control half
------------

The control half is drawn from its own tables, ``ctl_sizes`` (generator, finger width,
length, fingers and units of each device), ``ctl_capacitors`` (sides, array and plates) and
``ctl_terminals``, so a change of size or count is again a one-line edit. The rows stand in
six bands, each segment of a band in its own ring, and the large capacitors stand in two
columns on the right (C6 and C7, then C5 and C2 as arrays of four), fed from the channel over
band 1. From the bottom:

====  ==========================================================================
band  segments, left to right
====  ==========================================================================
0     M78 with M99 in the centre; M40 with M45 in the centre
1     M81 and M110; M87 and M88 crossed; M43 and M44 crossed; M47 with M46
2     M41 and M42 crossed, M50 and M51 crossed; M60, M61 and M102 with M111, then M97
3     M116 with M89; M76 with M77, then M75; M74 and M73; C4 and C3
4     M65, M66, M69, M71, M120, M119, M118; M112 to M115, M79, M80, M95, M67, M68,
      M70, M72
5     M63 with M62 and M64, M98 with M103, M96 and M117; M48 and M49 crossed, on ptail
====  ==========================================================================

Matched groups are centred or crossed (A B B A) with a dummy of the same unit at each end.
M81 stands inside the dummies of the M110 array because it shares the finger of the pump's
M82. The channels and spines follow the scheme of the pump half, except that every source
and drain column here leaves on metal2 from its upper end.

The ramp is the PDVC's timing node. Wiring to the bottom plate of C3 adds to C3 and moves
the knee, and any other wiring slows the ramp after it. Its devices therefore share band 3:

- M77 in the centre of its replica array, with M75 beside the array in the same ring
- M74 and M73 in their own ring, then C4 and C3 outside any ring
- M73 to M75 and both capacitors stand at the top of the row, so their straps up to the
  channel are short and the ramp does not run beside ``rep`` or ``ramp_src``
- the ramp has no spine; one metal4 riser at the gate of M77 joins its gate track under the
  row to its drain track over it, and both capacitor plates reach that track straight up
- under a row the ramp takes the track nearest the row, and over a row a track beside a
  supply with an empty slot on each side, while ``bottom`` keeps the far end of every channel

Note that a lone 5 um MIM capacitor of the kit extracts with 2.6 fF between its plates on top
of the device, so C3 always shows about that much between ``ramp`` and ``bottom``, and C4 the
same to vss.

In every channel and among the spines, ``up`` and ``up_g`` take the first slots and ``dn``
and ``dn_g`` the last, each kept an empty slot from the nets between them. Before this the
gate channel of band 4 ran ``up`` beside ``dn`` (17.3 fF) and ``up_g`` beside ``dn_g``
(11.9 fF), and each DN edge kicked the idle UP drive (failure note on the pump drives).

The boost references ``up_ref``, ``dn_ref`` and ``dn_nref`` keep an empty slot on either side
in every channel and among the spines, and their spines are the ones nearest the rows. The
switches of band 4 that carry them (M79, M80, M112 to M115) stand at the top of the row. Most
of what they still carry is the wiring between bands 1 and 4 and the gate and column
capacitance inside M81, M87, M88 and the pump's M82 and M90.

Results
-------

The checks ran as ``signoff run signoff/pdvc_pump.toml`` on the GDS from ``make layout`` in
the clean-clone CI run of this version (SIGNOFF PASS, the layout fault caught). Capacitance
is extracted without resistance.

==========================  ============================
check                       ``pdvc_pump``
==========================  ============================
DRC, KLayout deck           no violation
DRC, Magic full rules       no violation
LVS (Magic and Netgen)      113 devices, 11 ports match
area                        108678 um2
wiring capacitance          7044 fF
==========================  ============================

The wiring of the critical nets is the sum of the wiring capacitors on each net in
``build/extracted/pdvc_pump.spice``, written by ``signoff extract signoff/pdvc_pump.toml
pdvc_pump``. The switching nets are those that move at a pulse edge (``bottom``, ``idle``,
``busy``, ``up``, ``dn``, ``up_g``, ``dn_g``, ``up_bg``, ``dn_bg``, ``or_m``, ``ramp_src``).

=========================================  ============  ==========
wiring (extracted layout)                  aim (fF)      now (fF)
=========================================  ============  ==========
``ramp``, total                            15            17.2
``ramp`` to ``bottom``                     2             2.83
``ramp`` to any other switching net        0.5           1.16 (``ramp_src``)
``up_ref``, total                          40            100.5
``dn_ref``, total                          40            87.8
``dn_nref``, total                         40            107.1
=========================================  ============  ==========

Of the ramp's 17.2 fF, 10.1 fF go to vss, which only changes the slope after the knee and
can be taken back in C4. The ramp misses its aim by 2.2 fF and the references miss theirs by
more than a factor of two.

The drawn bench (``bench/pdvc_pump_drawn.sp``) reads the smaller of the UP and DN currents
10 ns into a 12 ns pulse, with ``vctrl`` and ``vint`` held at 0.85 V. It ran as ``signoff sim
signoff/pdvc_pump.toml pdvc_pump --corner CORNER``, on the extracted cell and, for
comparison, with ``--schematic``. The row ``drawn_boost`` needs 400 uA.

======  ==================  ==================  =====================
corner  UP, extracted (uA)  DN, extracted (uA)  smaller, schematic
======  ==================  ==================  =====================
tt      500.5               506.3               464.2
ss      448.3               485.8               468.7
ff      513.7               510.4               467.0
======  ==================  ==================  =====================

The extracted columns come from the clean-clone CI run of this version, in which the share
units add their 8.7 % to the boost. The schematic column is from the version before the
share. The row is met at every corner, with 48.3 uA to spare at ss. To see where the ss current
went before the share, we ran the same ss deck on the extraction before the drive separation, with
some of the extracted wiring capacitors taken out of the netlist:

=====================================================  =========  =========
capacitors taken out                                   UP (uA)    DN (uA)
=====================================================  =========  =========
none                                                   429.2      458.1
on ``ramp``                                            453.8      472.0
on ``up_ref``, ``dn_ref`` and ``dn_nref``              453.1      473.0
=====================================================  =========  =========

In the loop
-----------

``make extracted`` runs ``signoff extract signoff/pdvc_pump.toml pdvc_pump`` and then
``layout/merge_units.py``, which writes ``build/extracted/pdvc_pump_merged.spice``. Magic
extracts every drawn unit and finger as a device of its own (511 of them against 111 in the
schematic), and the pump bench took 425 s of CPU at tt on them against 148 s on the
schematic. The script merges devices of equal model, W, L and nets into one instance with
``m`` set, with the mean junction areas of its units, and drops dummies whose four terminals
share one net. All wiring capacitors are kept. On one extraction the merged netlist read the
pump bench's figures within 0.02 uA of the unmerged one (10 ns current 405.721 against
405.72 uA at tt) in 134 s of CPU.

The merged netlist is the ``extracted`` netlist of ``pdvc_pump`` in
``signoff/waspclk.toml``, so every bench there, the closed loop included, simulates the
drawn cell. What extraction moved, from the model bench run through ``signoff sim`` at tt,
ss and ff on the version before the boost share, once with ``--schematic`` and once on the
extraction, and the same figures on the extraction of this version with the boost share
and the 8.2 kOhm filter, from its clean-clone CI run (the figures of the charge sweep are the
worst over its three control voltages):

==================================  ======================  ======================  ======================
figure (model bench)                schematic               extracted               extracted
                                    before the share        before the share        this version
                                    tt / ss / ff            tt / ss / ff            tt / ss / ff
==================================  ======================  ======================  ======================
knee of the charge sweep (ns)       5.96 / 6.77 / 4.98      6.78 / 7.23 / 5.89      6.80 / 7.27 / 5.99
largest boost (uA)                  389.8 / 391.4 / 395.1   398.9 / 393.9 / 412.0   399.2 / 392.4 / 416.2
static offset (ns)                  -0.49 / -0.47 / -0.57   -0.93 / -0.92 / -1.06   -0.95 / -0.93 / -1.09
UP and DN gains apart (%)           3.92 / 4.23 / 4.13      1.98 / 1.90 / 4.59      2.08 / 1.39 / 4.11
reset pulse at the pump (ns)        0.78 / 1.10 / 0.54      0.69 / 1.02 / 0.44      0.69 / 1.02 / 0.44
departure, 0, 0.2, 0.5 ns (fC)      not read                2.44 / 1.45 / 3.43      2.63 / 1.83 / 4.07
departure, dense points (fC)        not read                not read                2.68 / 2.41 / 3.65
lock time (us)                      17.75 / 19.0 / 16.75    18.0 / 19.0 / 17.0      18.5 / 19.75 / 17.75
worst fractional spur (dBc)         -39.4 / -35.8 / -36.2   -29.7 / -34.2 / -26.7   -27.2 / -29.8 / -24.2
``bw_base`` at tt (MHz)             0.721                   0.671                   0.844
``pm_boost`` (deg)                  35.4 / 38.4 / 29.4      33.1 / 36.9 / 26.3      46.5 / 47.8 / 43.5
jitter, an estimate (ps)            30.4 / 27.9 / 26.0      30.2 / 28.2 / 24.7      29.2 / 26.6 / 25.4
==================================  ======================  ======================  ======================

The offset is largest at the low end of the window (0.45 V) in all three; at 0.85 and 1.25 V
the extracted sweep stays within 0.3 ns. With the boost share and the larger filter
resistor, ``pm_boost`` and ``bw_base`` are met at every corner. The spur misses on the
extraction and stands in the pending list with its attempts. The wider loop passes more of
the pump's bend, so the spur moved 2.5 to 4.4 dB up with the share, while the departure on
the sweep's old points grew by 0.2 to 0.6 fC (failure note on the share switches for the
form that bent it further). Two things were mended on the way to the extracted figures before the share:

- the UP and DN drives ran side by side in the control half, so each DN edge kicked the
  idle UP drive and the gains read 6.8 % apart at 0.85 V at tt (failure note on the pump
  drives); they are now drawn apart
- the reset pulse that reaches the drawn pump was 0.09 to 0.12 ns shorter than on the
  schematic, 0.30 ns at ff, and the pump's charge bent near zero error. The PFD's reset
  resistor is now a high_po of 0.35 by 22.5 um in place of 0.35 by 10.5 um

The pump bench on the extraction (``signoff sim`` of this version, corners without
samples) reads base errors of 7.86, 9.04 and 8.79 %, 4 ns currents of 108.7, 108.4 and
109.7 uA, 10 ns currents of 459.8, 422.5 and 466.4 uA and mismatches of 3.13, 3.78 and
1.99 % at tt, ss and ff; in its ten samples at tt the worst are 8.38 %, 109.30 uA,
439.9 uA and 4.29 %.
The closed loop locks at tt, ss and ff on the extraction; its figures are in the README's
results from the clean-clone CI run.

A slip in the layout is planted by ``tests/faults/layout_boost_short.patch``: the UP boost
switch M83 drawn with its drain on ``out`` in place of ``vint``. LVS of ``pdvc_pump`` fails on
it (the port ``out`` gains a pfet terminal that ``vint`` lacks).

Generators
----------

The kit's procedures are called through ``magic::gencell sky130::<device> <instance>
<parameters>``, which places the new cell with its lower left corner at the box.
``make_unit`` generates each device once in a scratch cell and returns the same unit for
equal parameters, and ``place_unit`` places it again with ``getcell <cell> child 0 0 parent
<x> <y>``, so that every unit of a mirror is the same cell and sits on its origin.

=====================================  =====================================================
generator                              parameters
=====================================  =====================================================
``sky130_fd_pr__nfet_01v8``            ``w <finger> l <L> nf <fingers> m 1 guard 0 topc 0
                                       botc 1``, the same for ``pfet_01v8``
``sky130_fd_pr__cap_mim_m3_1``         ``w <side> l <side> nx 1 ny 1``
``sky130_fd_pr__res_xhigh_po_0p35``    its draw procedure, called directly with ``w 1 l 17``
``sky130::guard_ring``                 ``psd``/``psc`` on ``psub``, or ``nsd``/``nsc`` on
                                       ``nwell``, ``full_metal 1``, ``viag*`` under 100 with
                                       the kit's rule set merged in
=====================================  =====================================================

Note the following about these generators:

- ``w`` is the width of one finger. A schematic device of W 96 um drawn as 4 fingers is
  ``w 24 nf 4``. LVS merges the fingers and the parallel units, so the schematic keeps
  ``m``.
- With ``guard 0`` a device has no tap of its own, so every device must stand inside a ring.
- Below an L of 0.26 um the gate contacts alternate between the ends of the fingers. Short
  devices are therefore drawn with one finger and their gate contact at the bottom.
- The generator gives no terminal labels. The script reads the first-metal shapes back from
  the saved cell, joins touching tiles, and takes the tall ones as source and drain columns
  and the flat ones as gate contacts.
- The first-metal column is 0.23 um wide, narrower than the 0.26 um that via1 needs, so the
  script widens it where it places via1.
- ``sky130::guard_ring`` draws mcon rows that meet at the corners closer than mcon.2
  allows. We stop each row 1 um short of a corner and paint a continuous first-metal ring
  over the rows.
- The MIM generator also draws metal4 over the via3 row of the bottom plate, so the top
  plate is read from the capacitor contact layer alone. The top plate is the first terminal
  in LVS, so the schematic lists it first.
- The xhigh_po generator forces the width named in its cell, so R1 (W 1 um) is drawn by
  calling ``sky130::sky130_fd_pr__res_xhigh_po_0p35_draw`` with the width given. From the
  GDS it extracts as ``sky130_fd_pr__res_xhigh_po`` with ``w=1 l=17``.
- Only ``vss`` may tap the substrate. A second ground with its own tap is shorted to it in
  extraction.
