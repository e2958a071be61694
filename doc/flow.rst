Logic flow
==========

We harden ``waspclk_logic`` (the sequencer, the MASH modulator and the register block)
through the stock OpenROAD flow of the kit, platform sky130hd. ``flow/orfs.sh`` runs it
with ``flow/config.mk`` and ``flow/constraint.sdc`` and keeps its work under
``build/flow/``. The flow bench (``bench/flow.py``) runs the same script in its own folder,
then times the routed layout in one OpenROAD session per corner (``flow/timing.tcl``) with
OpenRCX parasitics and reads the violations left after detailed routing from the route log.
It prints ``setup_slack_ns``, ``hold_slack_ns`` and ``route_violations`` for the rows
``flow_setup``, ``flow_hold`` and ``flow_route``. A stopped flow, a missing report, an
unparsed line or an endpoint that no constraint reaches fails the bench with no figure.

Settings
--------

===========================  ==================================  ==========================================
setting                      value                               why
===========================  ==================================  ==========================================
``CORNERS``                  slow fast                           the flow repairs both corners
slow Liberty                 ss, 100 C, 1.60 V                   below the specification's 1.71 V
fast Liberty                 ff, -40 C, 1.95 V                   above the specification's 1.89 V
derate                       5 %, early and late, cells and      in the SDC, so every step sees it
                             nets
``HOLD_SLACK_MARGIN``        0.1 ns
``SETUP_SLACK_MARGIN``       0.1 ns
``CORE_UTILIZATION``         40 %, aspect 1, margin 4 um
``PLACE_DENSITY``            0.6
``ADDER_MAP_FILE``           empty                               see below
``SKIP_CTS_REPAIR_TIMING``   1, repair in ``POST_CTS_TCL``       port budgets follow the tree
``conb_1`` padding           one site each side                  see below
``NUM_CORES``                2
===========================  ==================================  ==========================================

The kit has no views at the specification's slow and fast supplies, so we take the nearest
views outside them. Both corners read the one OpenRCX extraction of the routed layout.

With the platform's adder map, Yosys builds every adder and comparator from the kit's
full-adder cells, whose carry ripples too slowly at the slow corner. In a routed run of
``waspclk_ctrl`` alone with the map, the band choice of the sequencer missed setup by
4.95 ns. With the map left empty, abc builds the adders from gates. Synthesis of the same
block then went from 6.2 ns short to 1.1 ns to spare (unplaced, slow corner) for 7 % more
cell area.

After the clock tree, ``flow/post_cts.tcl`` reads the SDC again with the tree marked as
built, so the port budgets count from the mean clock arrival at the registers, then repairs
timing and legalises the placement.

A ``conb_1`` tie cell beside some cells breaks the rule npc.2 in the GDS, so
``flow/padding.tcl`` pads it by one site on each side before detailed placement, the clock
tree and global routing, the steps that legalise. In the run below the three tie cells
have at least 3 free sites on either side.

Clocks and ports
----------------

===========  =========  ==============================================================
clock        period     source
===========  =========  ==============================================================
``div``      12.2 ns    fastest divided clock, band 15 at ff over ratio 16 (81.5 MHz)
``ref``      25.0 ns    reference, sampled on its falling edge by the Gray counter
``reg_clk``  20.0 ns    register port, a 50 MHz SoC bus clock
===========  =========  ==============================================================

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. The 81.5 MHz is the vco
bench's 1304 MHz at the top of band 15 at ff (schematic, the VCO with the degenerated V-to-I
reference, ``signoff sim`` of the vco bench) over 16.

======================================================================  ===========  ==================
ports                                                                   clock        budget outside
======================================================================  ===========  ==================
``mod``, ``band``, ``pump_en``, ``preset``, ``hold_en``, ``sel`` (out)  ``div``      20 % of the period
``reg_write``, ``reg_addr``, ``reg_wdata`` (in)                         ``reg_clk``  30 % of the period
``reg_rdata`` (out)                                                     ``reg_clk``  30 % of the period
``wide``, ``rst_n`` (in), ``vco_en`` (out)                              none         12.2 ns, see below
======================================================================  ===========  ==================

Inputs are driven by ``sky130_fd_sc_hd__buf_2`` and outputs carry 10 fF. ``ref_miss`` is
not read by the logic and has no constraint.

The asynchronous inputs and the crossings keep a bound instead of being cut:

* ``wide`` meets a two-flop synchroniser, and the release of ``rst_n`` is retimed on
  ``div`` and ``reg_clk``. Paths from both, ``vco_en`` included, get a 12.2 ns maximum
  delay without clock latency and no hold check.
* ``ref`` to ``div`` (the Gray count and its live comparison for ``ref_lost``) and
  ``reg_clk`` to ``div`` (the settings toggle and the word held for it) get a maximum
  delay of one ``div`` period without clock latency and no hold check.
* ``div`` to ``reg_clk`` (the acknowledge, the five flags and the band word) gets one
  ``reg_clk`` period in the same way.

Results
-------

The figures come from ``signoff sim signoff/waspclk.toml flow --corner tt --out
build/flow-check3`` on the routed layout with OpenRCX parasitics.

=================  ========  ========
figure             slow      fast
=================  ========  ========
worst setup slack  0.631 ns  8.481 ns
worst hold slack   0.424 ns  0.123 ns
=================  ========  ========

======================================  =========
figure                                  value
======================================  =========
violations after detailed routing       0
standard cells (no fill, decap or tap)  2475
their area                              23837 um2
core utilisation after routing          45 %
CPU time of the bench                   1197 s
wall time of the bench                  771 s
======================================  =========

The worst setup path runs from ``n_int_held`` through the count comparison of the band
search (a ripple of nine ``maj3`` cells) into the search registers. Global routing with its
timing repair takes 3 minutes and detailed routing 7 (2 of them pin access), out of the
13 minutes of the whole bench. The run before the padding read the same rows within
0.04 ns.

Not done
--------

* The logic's share of the ``power`` row is still read from the synthesised netlist. A
  routed netlist as a build product would add the whole flow to ``make all`` and run it
  twice in CI, so we have not moved it.
* The flow's DRC and LVS are not run. The rows judge slack and routing only.
