Control logic
=============

``waspclk_ctrl`` runs on the divided clock. It sequences the start-up, detects lock,
watches the reference and drives the MASH modulator. The reference enters through a
3-bit Gray counter clocked on the falling reference edge, so a sample taken at any
divided edge is off by at most one count. The top bit of the counter changes once every
4 reference periods (a reference step), and the sequencer measures time in these steps.
The VCO enable follows ``rst_n`` directly, because the divided clock comes from the VCO
and no divided-clock register can start it.

Sequence
--------

After ``pll_en`` rises (through two flops), the logic latches ``n_int`` and ``n_frac``
and runs these states:

* Bypass. ``clk_out`` is the reference, band 8, ``preset`` middle, pump off, and the
  divider at ``n_int``. A search starts only after the middle preset has been held for
  ``START_SETTLE_CYCLES`` since reset or the last return to bypass, so the first counts
  don't see ``vctrl`` moving, and after one rate measurement (below) made since then.
* Band search. Binary steps over the four band bits from band 8, with the MASH held at
  zero and the divider at ``n_int``. Each step waits 16 divided cycles, waits for a
  reference step, and then counts divided cycles over 16 steps (64 reference periods).
  A band is too fast when ``count * n_int * 2^16`` exceeds ``64 * (n_int * 2^16 + n_frac)``.
  At the end we keep the final band or the band above it, whichever counts nearer the
  target. Band 0 is counted once more when every trial was too fast.
* Range check. When the result is band 15 or band 0 and misses the target by more than
  1/64 (under half of a band step), the filter is preset to that end of the window
  (``preset`` 11 or 01) for ``RANGE_SETTLE_CYCLES`` and the count is repeated over 64
  steps (256 reference periods). If the target still lies outside, ``cal_fail`` is set
  and the IP stays in bypass on that band.
* Loop closure. ``preset`` released, pump on, ``hold_en`` low. The MASH sits loaded with
  its odd start while idle, so it runs from the seed at every closure.
* Switch-over. After 64 divided cycles in a row without the synchronised ``wide``,
  ``locked``, ``hold_en`` and ``sel`` rise.

In lock, four ``wide`` cycles in a row drop ``locked`` and ``hold_en``, and the loop
reacquires on the same band with ``sel`` still high. With ``band_manual`` high the search
is skipped and ``band_set`` is held for ``PRESET_CYCLES`` at the middle preset before
closure. An ``n_int`` below 19 or above 27 sets ``cal_fail`` at start.

Loss of reference
-----------------

At every divided edge the live Gray count is compared with the sample taken two divided
edges back, or one edge back while the divided clock is known to be slow. An equal count
means no falling reference edge in the window and sets ``ref_lost``. The comparison is
armed two divided edges after the reset release and runs whenever ``pll_en`` is high
after its first flop, and in every state but bypass. Besides the sample
register, only this flop reads the live count, and ``pump_en`` and ``hold_en`` are gated
by ``ref_lost`` directly, so the pump tristates with the flag. The count is the only
source of the flag. The PFD's ``ref_miss`` latch gates the pump inside the PFD and is not
read by the logic, because a long UP pulse in lock means a late divided edge rather than
a missing reference. It used to set ``ref_lost`` when seen high at two divided edges in a
row, and a 10 ns reference lead in lock then raised a false flag after four cycles.

The window is long enough that an edge racing the divided edge is never its only edge.
Two divided periods hold a falling edge up to 79 MHz, and one divided period holds one
when it is longer than 25 ns. The rate measurement adds ``mod`` at each divided edge over
four reference steps (16 reference periods) and keeps (count + 1) * ``mod`` as a bound on
the VCO cycles in that time. The clock is slow when the bound is at most 15 times the
smaller of the last two moduli, which means a period over 26.7 ns, and every period of
28.6 ns or more reads slow. Any change that may speed the VCO up drops ``slow`` at once,
so the first period on the new setting is compared over two periods. The bound survives a new modulus, a lower band and the move
from the middle to the bottom preset. A higher band, any other preset change, the top
preset of the range check, the pump and the middle preset settling in bypass clear it.

``ref_lost`` freezes the lock detector and keeps ``sel``, ``band`` and ``preset``. It is
cleared by the return to bypass, which follows ``pll_en`` low at once while ``sel`` is low
and waits for ``ref_present`` while ``sel`` is high, so ``clk_out`` never moves to a dead
reference. ``ref_present`` is high
after a reference step in each of the last 16 intervals of 4 divided cycles in lock and
8 before lock, and the rising edge of ``ref_lost`` clears it and restarts its count.

See Changes to the plan, section "Loss of reference during band search", for the
worst latency of the flag at each divided frequency.

Ports and parameters
--------------------

===============  =========  ==================================================================
port             direction  meaning
===============  =========  ==================================================================
``div``          in         divided clock, the logic's clock
``ref``          in         reference (an escaped name, ``\ref``, in SystemVerilog)
``rst_n``        in         asynchronous reset, released through two divided-clock flops
``pll_en``       in         start when high; low returns to bypass
``n_int``        in         integer part, 19 to 27
``n_frac``       in         16-bit fraction
``band_manual``  in         skip the search and use ``band_set``
``wide``         in         registered PFD flag, pulse over 5 ns
``ref_miss``     in         PFD missing-edge latch, not used by the logic
``mod``          out        division ratio 16 to 31
``band``         out        VCO band
``vco_en``       out        VCO enable, equal to ``rst_n``
``pump_en``      out        pump enabled; low tristates it
``preset``       out        filter preset, 00 released, 01 bottom, 10 middle, 11 top
``hold_en``      out        PFD hold of long pulses, high in lock
``sel``          out        output mux select, 1 = PLL
``locked``       out        lock detector
``ref_lost``     out        loss of reference, until ``pll_en`` falls
``ref_present``  out        16 intervals in a row with a reference step
``cal_fail``     out        no band reaches the target, or ``n_int`` out of range
``using_pll``    out        equal to ``sel``
===============  =========  ==================================================================

========================  =======  ====================================
parameter                 default  unit
========================  =======  ====================================
``PRESET_CYCLES``         8        divided cycles on ``band_set``
``START_SETTLE_CYCLES``   128      divided cycles in bypass before a search
``SEARCH_SETTLE_CYCLES``  16       divided cycles before each count
``RANGE_SETTLE_CYCLES``   192      divided cycles at a window end
``LOCK_CYCLES``           64       cycles without ``wide`` to lock
``UNLOCK_CYCLES``         4        cycles with ``wide`` to drop lock
========================  =======  ====================================

Top level
---------

``waspclk_logic`` is the block we harden. It holds ``waspclk_ctrl`` and the register
block ``waspclk_regs``, which drives the sequencer's settings and reads back its status.
Its other ports are those of ``waspclk_ctrl`` above. The ngspice co-simulation of the
transistor loop still uses ``waspclk_ctrl`` alone, with the settings as inputs.

=============  =========  ====================================================
port           direction  meaning
=============  =========  ====================================================
``reg_clk``    in         register port clock, unrelated to ``div`` and ``ref``
``reg_write``  in         write strobe, taken at the rising edge of ``reg_clk``
``reg_addr``   in         register address, 0 to 7
``reg_wdata``  in         write data
``reg_rdata``  out        read data, 0 in reset
=============  =========  ====================================================

The register block has its own reset synchronisers on ``reg_clk`` and ``div``, each
released by two flops after ``rst_n`` rises.

Register map
------------

A write takes ``reg_wdata`` into the register at ``reg_addr`` at a rising edge of
``reg_clk`` with ``reg_write`` high. Reads are registered, so ``reg_rdata`` holds the
register addressed at the previous rising edge. Bits not listed read 0 and ignore writes,
and writes to addresses 4 to 7 are ignored.

=======  ===============  =====  ======  =====  ====================================================
address  name             bits   access  reset  meaning
=======  ===============  =====  ======  =====  ====================================================
0        ``pll_en``       0      rw      0      start when 1, return to bypass when 0
1        ``n_int``        4:0    rw      20     integer part of N.f, 19 to 27
2        ``n_frac``       15:0   rw      0      fraction of N.f in units of 2^-16
3        ``band_set``     3:0    rw      8      band used when ``band_manual`` is 1
3        ``band_manual``  4      rw      0      skip the band search and use ``band_set``
4        ``locked``       0      ro      0      lock detector
4        ``cal_fail``     1      ro      0      no band reaches the target, or ``n_int`` out of range
4        ``ref_lost``     2      ro      0      loss of reference, until the return to bypass
4        ``ref_present``  3      ro      0      reference steps seen in 16 intervals in a row
4        ``using_pll``    4      ro      0      ``clk_out`` comes from the PLL
4        ``pending``      5      ro      0      a settings write has not reached the divided clock yet
4        ``band``         11:8   ro      8      VCO band in use
5 to 7   reserved         15:0   ro      0      read as 0
=======  ===============  =====  ======  =====  ====================================================

The sequencer takes N.f and the band override when it leaves bypass, so a write during a
search or in lock does not move the running ratio or band until the next start. Write
them before setting ``pll_en``. To restart, clear ``pll_en`` and wait until ``pending``
and ``using_pll`` both read 0 before setting it again. This is the one rule software
must keep. The band is chosen at the supply of the start, so software restarts in this way
after the supply has moved. Without it the two writes can merge before they reach the divided clock, or
the sequencer can still be waiting for the reference to return, and the start is lost.

The settings cross to ``div`` as one word held still. The port side copies the written
settings into a hold register and toggles a request, which reaches ``div`` through two
flops. The divided side then copies the hold register and returns the toggle through two
``reg_clk`` flops, and only then can the hold register take a newer write. A setting
written again during a transfer goes in the next one. The five status flags are launched
from ``div`` flops and each crosses through its own two-flop synchroniser. The band moves
several bits at a search step, so it crosses held and qualified by a toggle in each
direction like the settings (Gray coding would not serve, because the search does not
step by one). Counting flops, with one more edge for each synchroniser that resolves
late, a flag reaches ``reg_rdata`` within one ``div`` cycle and four ``reg_clk`` edges,
and a band change within five ``div`` cycles and nine ``reg_clk`` edges. The fields of
one read can come from different ``div`` cycles. Every path between ``reg_clk`` and
``div`` must be treated as asynchronous in timing analysis.

Lock time
---------

We bounded the sequence by arithmetic, with the divided clock at its slowest in each
part and the plan's band table (band 8 at 777 MHz and band 15 at 953 MHz at the middle
preset and ss):

============================================  ==========  =========
part                                          cycles      time
============================================  ==========  =========
middle preset in bypass, band 8 over 27       128 div     4.4 us
rate measurement after the preset             20 ref      0.5 us
five search steps at 22 MHz                   see below   12.8 us
range check, band 15 over 27                  192 div     12.0 us
acquisition (the plan's estimate, not a run)  \           5.0 us
lock count and synchronisers                  66 div      1.7 us
total                                         \           36.4 us
============================================  ==========  =========

A search step is 16 divided cycles, up to 4 reference periods to align, 2 divided
cycles for the sampled step and 64 reference periods, 2.6 us at 22 MHz. The fifth step
runs only when band 0 is counted again. The range check is 192 divided cycles (5.4 us)
and 256 reference periods. The first two rows are spent only when ``pll_en`` rises within
4.9 us of a reset or a return to bypass, because the measurement keeps running in bypass
and survives a new ``n_int``. A start from a settled bypass takes 31.5 us at most. Both
are under the specification's 40 us. The model bench measures the whole figure with a
real acquisition.

Verification
------------

The control check (``make ctrl-check``) drives the logic with behavioural clocks: a
reference that can stop high or low, and a VCO of 16 bands 3 % apart with 0.2 /V about
0.85 V, scaled by 0.88 and 1.12 for the slow and fast tables, whose control voltage
settles towards the target with the pump on. It is not the real-number model. It checks
the manual band, twelve cold starts (N.f 20.0, 22.5, 24.9 and 25.0 on three tables) each
on the band an exact comparison picks, loss and return with the reference stopped low
and high, loss during closure and during a slow search, four ``wide`` cycles in lock,
the range check, ``cal_fail`` at N.f 27.9 and for ``n_int`` 18 and 28, and no false flag
over 8000 cycles at 69 MHz. Later cases cover the reference counter and the rate rule:

* Fixed divided clocks at 22.3, 31.7, 52.1 and 68.3 MHz for 10 000 edges each through the
  whole sequence, with the reference running and a clock-to-output delay of d, 2d and 3d
  on the three counter stages (d = 0.4 ns and 1 ns). The testbench applies the delay of
  the stage that moves to the falling edge, which is exact because one bit moves at a
  time, and it counts every counter change that moves more than one bit.
* 25 stops of the reference, low, in the first search step at 31.7 MHz (band 8 over 25 on
  a table scaled to the slow corner), one at each 1/25 of the divided period.
* Stops 0 to 400 ns after ``pll_en`` rises, in 25 ns steps, with ``n_int`` going from 20
  to 25 at the same time.
* 25 resets with ``pll_en`` high near 52 MHz, released at 1 ns steps after a falling
  reference edge.

The last part of the check runs ``waspclk_logic``, which shares the clocks and ``wide``
with ``waspclk_ctrl`` and drives the behavioural loop in its place. Every setting goes
through the register port at ``reg_clk`` 19.3 ns unless noted, and the cases are:

* The reset value of each address, and the read-back of writes with unused bits set.
* A STATUS read in bypass, in lock on manual band 3 at N.f 19.0, with ``wide`` forced in
  that lock, with the reference stopped in it, and with ``n_int`` at 28. Each read must
  equal both the expected word and the sequencer's own flags before and after it. Reads
  in lock first align the divided clock to the reference, because the behavioural loop
  holds frequency and not phase, so ``ref_present`` can drop as the edges drift.
* A write in lock, at ``reg_clk`` 19.3, 3.1 and 97.3 ns. After a start at N.f 22.5 we
  write N.f 24.9 and manual band 12, wait for ``pending`` to clear and for the words to
  reach the divided side, and average ``mod`` over 4096 cycles. Lock must hold, the band
  must not move and the average must stay within 0.002 of 22.5. A restart by the rule
  above must then run at 24.9 on band 12.

The last run gave:

===================================  ===============================
case (behavioural testbench)         result
===================================  ===============================
cold starts without range check      locked 12.7 to 14.6 us
cold starts with range check         locked 26.4 to 27.4 us
loss in lock, stopped low            flag 2.01 periods
loss in lock, stopped high           flag 1.51 periods
loss during closure                  flag 1.57 periods
loss during a search at 29 MHz       flag 2.14 periods
loss during a search at 24 MHz       flag 1.34 periods
skewed counter stages, 8 runs        no ``ref_lost``, no multi-bit change
loss in the first step at 31.7 MHz   worst flag 2.00 periods
loss after ``pll_en``, new ratio     worst flag 2.48 periods
resets with ``pll_en`` high          no ``ref_lost``
register reset values and read-back  as in the register map
STATUS reads in five states          0808, 0319, 0318, 0315, 080a
write in lock, ``reg_clk`` 19.3 ns   22.5000 before, 22.5000 after
write in lock, ``reg_clk`` 3.1 ns    22.5000 before, 22.5000 after
write in lock, ``reg_clk`` 97.3 ns   22.5000 before, 22.4995 after
restart after each write             24.8999 on band 12, locked
===================================  ===============================

The lock times include the testbench's own loop, which settles in about 3 us. In the
write cases the average of ``mod`` over 4096 cycles is the ratio, and no lock drop or
band move was seen after any write.

The reset test (``bench/logic_reset.py``, testbench ``reset_check``) runs ``waspclk_ctrl``
and ``waspclk_logic`` side by side. It releases ``rst_n`` at 37.3 ns with a 25 ns
reference, a 26.1 ns divided clock and a 13.7 ns ``reg_clk``, and counts the outputs of
both, ``reg_rdata`` included, with an X or Z bit over 24 divided cycles under plain
Icarus. The port reads every address in turn and writes ``pll_en`` high once it is out of
reset, so the top starts as ``waspclk_ctrl`` does. The test then releases the reset 25
times with ``pll_en`` high and a 19.2 ns divided clock, at 1 ns steps after a falling
reference edge, and counts the releases that raise ``ref_lost`` in either block over 300
cycles. It prints ``reset_unknown = 0`` and ``reset_false_lost = 0``.
