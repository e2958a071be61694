Control logic in the transistor loop
====================================

The transistor loop runs ``waspclk_ctrl`` inside ngspice through the XSPICE ``d_cosim``
model. The wrapper ``waspclk_ctrl_cosim`` passes every signal through one 32-bit input
vector and one 20-bit output vector, because vlnggen reorders scalar ports. We build it
with Verilator through ngspice's vlnggen script (``make build/cosim/waspclk_ctrl_cosim.so``).
An Icarus build (``build/cosim/waspclk_ctrl_cosim.vvp`` with ``simulation="ivlng"``) gives the
same sequence but costs far more CPU time, as shown below.

Bit map
-------

======  ==================  ======  =====================
in      signal              out     signal
======  ==================  ======  =====================
0       div                 4:0     mod
1       ref                 8:5     band
2       rst_n               9       pump_en
3       pll_en              11:10   preset
4       band_manual         12      hold_en
5       wide                13      sel
6       ref_miss            14      locked
10:7    band_set            15      ref_lost
15:11   n_int               16      cal_fail
31:16   n_frac              17      using_pll
\                           18      ref_present
\                           19      vco_en
======  ==================  ======  =====================

``d_cosim`` takes the nodes of each vector most significant bit first, so an instance lists
``n_frac[15]`` first and ``div`` last, and ``vco_en`` first and ``mod[0]`` last.

Bridges and delays
------------------

XSPICE bridges default to 1 ns of delay, so every delay is set in the deck:

* The adc_bridge on ``div``, ``rst_n``, ``wide`` and ``ref_miss`` has ``in_low`` and
  ``in_high`` both at mid-supply and 1 ps delays. Between two thresholds the bridge reports
  an unknown state, and Icarus takes 0 to x and x to 1 as two rising edges.
* ``d_cosim`` has ``delay=400p``, which stands for the clock to output delay of the
  synthesised logic.
* The dac_bridge has ``t_rise`` and ``t_fall`` of 100 ps into the real load of each pin.

Constant inputs (``n_int``, ``n_frac``, ``band_set``, ``pll_en``, ``band_manual``) come from
``d_pullup`` and ``d_pulldown`` nodes.

Verilator starts every flop at zero, and the synchronised reset has no falling edge to act
on, so the outputs read zero at the operating point and until the first ``div`` rising edge.
The divider therefore sees ``mod`` = 0 for its first cycle. With the default
``PRESET_CYCLES`` of 8, the loop closes 13 divided cycles after ``rst_n`` rises when
``pll_en`` and ``band_manual`` are high and the reference runs. The logic watches the
reference in every state but bypass, so a deck must drive ``ref`` (bit 1) with a running
clock, or the manual band ends in holdover with the pump off. A shorter preset can be built by passing
``-GPRESET_CYCLES=N`` to vlnggen.

CPU cost
--------

We ran the demo deck (``bench/cosim/ctrl_demo.cir``) for 4 us, 160 divided cycles at 40 MHz,
with two maximum time steps, and once more with the ``d_cosim`` instance replaced by
pull-downs as the baseline. The overhead is the extra transient analysis time.

=========  =========  ===============  =============  ========================
build      max step   accepted points  analysis time  overhead per div cycle
=========  =========  ===============  =============  ========================
none       10 ps      401 928          4.39 s         \
Verilator  10 ps      402 563          4.73 s         2.1 ms
Icarus     10 ps      402 561          22.06 s        110 ms
none       50 ps      83 436           0.75 s         \
Verilator  50 ps      84 524           0.93 s         1.1 ms
Icarus     50 ps      84 449           3.64 s         18 ms
=========  =========  ===============  =============  ========================

The cost grows with the number of time steps rather than with the divided edges, about
1 us a step for Verilator and 40 us a step for Icarus. At the loop's 100 points a ns this
is about 2 ms of Verilator time in each 25 ns divided cycle, which is small beside the
2.4 to 4.8 ms that each transistor time step takes.
