Closed-loop bring-up
====================

The loop bench closes waspclk around the real control logic. The analog top
``waspclk_core`` (hand-written SPICE) holds the bias leaf, PFD, PDVC, pump, filter, VCO,
output buffer, divider and clock mux, with estimated wire loads of 2 fF plus 0.15 fF/um on
every net between blocks. The route length assumed for each net is written beside its
capacitor. ``waspclk_ctrl`` runs in Icarus through d_cosim, and each of its outputs reaches
the core through a kit buffer (``sky130_fd_sc_hd__buf_2``), so every analog input sees a
real edge.

Two-run form
------------

The whole transistor loop takes 22 to 51 minutes of CPU a corner, so the loop bench runs
the two-run form of the specification at every corner. The settling run keeps every block
but the VCO, output buffer and divider on transistors, with the logic co-simulated. The
ten-cycle run has every block on transistors and starts in lock. Each figure names its
run, and the loop reads locked only when the settling run settles and the ten cycles show
the right count and a correction of the right sign.

Both runs take their band, curve and start from open-loop runs of the transistor VCO at
the corner, driven through the bias leaf and loaded by the output buffer, divider and mux,
at the loop deck's own tolerances (reltol 1e-3, 50 ps largest step, trap):

* ``vco_scan`` measures every band at the middle preset tap (0.85 V at 1.71 V, a fixed
  fraction of vdd).
* The band whose frequency at the tap lies nearest 1000 MHz is kept for both runs. Where
  no band comes within 0.3 % at N = 25, the integer ratio from 24 down to 20 and the band
  that come nearest are taken instead, so the preset holds the filter at its lock value.
* ``vco_curve`` measures that band at 0.45, 0.65, 1.05 and 1.25 V and at the tap and
  60 mV either side. The lock value of the ten-cycle run comes from a quadratic through
  the three points near the tap, and the seven points are the stand-in's curve.

Settling run
~~~~~~~~~~~~

The stand-in (``settling_clock`` in ``spice/settling.spice``) replaces the VCO, output
buffer and divider in a copy of ``waspclk_core`` that the bench writes. Its ring is an
XSPICE ``d_osc`` whose control is ``vctrl`` and whose frequency follows the measured curve,
so each VCO edge is an event. A counter of flip-flops and a next-state table (``d_genlut``,
written by the bench) divides those edges by the ratio read from ``mod[4:0]`` at each VCO
edge, so a ratio loaded right after a divided rising edge sets the length of the period
that edge starts, as in the chain. The divided clock is delayed by the chain's delay,
measured from ``clk_pll`` to ``div`` in the ``vco_curve`` run (218 ps at tt), and reaches
an output stage sized as the divider's through a bridge with 50 ps ramps. The bridge's
ramps are breakpoints, so the solver steps onto every divided edge and can take 1 ns steps
between edges. A 70 kOhm load takes the bias leaf's VCO current.

The earlier stand-in drew the divided edge as a tanh of an integrator, which a 250 ps
step could cross in one step, and a kit flip-flop clocked by it then missed the edge
(failure note on the one-shot timers). The settling run now prints its divided edges
(``settle_div_edges``), the DN flip-flop's pulses (``settle_dn_pulses``) and the largest
rise of ``div`` in one step (``settle_div_step_v``). A divided edge that finds the DN
flip-flop low and leaves it low within 2 ns fails the run.

The run is at N.f = n_int - 0.1 of the ten-cycle run's ratio (24.9, or 996 MHz, where
that ratio is 25). The filter starts 0.35 V under the tap, about 5 to 6 %
low in frequency at closure, so acquisition pulses pass 10 ns and the PDVC boosts. The logic
presets the filter to the tap until closure, which pulls ``vint`` back by a few tens of
millivolts, and ``settle_start_pct`` gives the frequency error that is left at closure.

The run stops once the lock decision below has held at two checks 20 cycles apart. Its cap
in reference cycles comes from the corner's slowest closed-loop pole: the tail of ``vint``
falls from the 0.35 V drop to the decision's 1 mV/us in tau ln(0.35 V / (tau 1 mV/us)),
with tau from the loop equations at the curve's Kvco at the lock value, the pump at 70 uA
(the lowest base gain the charge sweep has read) and the nominal filter, and the decision
then needs its 120 cycles and its two checks. At tt that gives about 475 cycles.

Ten-cycle run
~~~~~~~~~~~~~

The ten-cycle run is the whole transistor loop at an integer ratio, so every divided
period holds exactly the ratio in VCO periods and the MASH stays idle. For this form the
logic is built with a manual-band wait of 4 divided cycles in place of 8, which brings
closure 100 ns sooner. The wait is not what the run tests.

The logic closes the loop at a fixed divided cycle after reset, so no closure run is made
to find the divided edges. Instead a first run of the same deck with the pump held off
(``cycles_start``) runs to just past closure and gives:

* the divided edge of the first pumped comparison, from which the reference is placed 2 ns
  away from it. The divided edge lags where the divided clock ran slower than the
  reference before closure and leads where it ran faster, so the PFD keeps the pairing
  it already has (see Ten-cycle run at ff started with a wrapped PFD). Where the two ran
  at the same rate, band 8, which the logic runs in bypass, decides,
* the VCO frequency at the start value over the two divided periods before closure. The
  start is moved by that error over the curve's slope, because the ring runs 0.1 % faster
  in the loop deck than in the open-loop runs at the same ``vctrl`` (see Ring faster in
  the loop deck than in the open-loop run).

``vctrl`` and ``vint`` are then set by ``.ic`` to the start value, and the ``cycles`` run
goes on for ten reference cycles after the first pumped comparison. It counts the VCO
edges in each divided period against the ratio read from ``mod``, and reads the correction
from the VCO frequency over the ten cycles against the frequency before closure. Power is
taken from ``avdd`` and ``dvdd`` over the ten cycles, and the logic's share comes from
OpenSTA on the synthesised netlist at the divided clock.

Lock decision
~~~~~~~~~~~~~

A loop still pulling in must not read locked, so the settling run's lock decision asks
for all of these over its last 120 comparisons (3 us):

* every phase error within 4 ns,
* the mean error of the first and second 60 comparisons differing by less than 80 ps (MASH
  1-1-1 scatter alone gives up to about 50 ps),
* ``vint`` moving by at most 1 mV/us (least-squares slope over the same window),
* the mean error within 1 ns of zero. The pump's own static offset is not measured by
  this bench, so the band is wide.

An exponential tail of 1.33 ns with a 1 us time constant and the 3.2 to 1.9 ns fall of run
B below both read not locked in the unit tests.

Figures
~~~~~~~

=================================  ============  =============================================
figure                             run           meaning
=================================  ============  =============================================
``locked``                         both          1 when ``settle_locked``, ``cycles_count_ok``
                                                 and ``cycles_sign_ok`` are all 1
``band``, ``tap_v``                open loop     band of both runs, middle tap voltage
``settle_locked``                  settling      lock decision above
``settle_us``                      settling      closure to the comparison after which every
                                                 error stays within 4 ns
``settle_freq_us``                 settling      closure until ``vint`` stays within 5 mV of
                                                 its final mean (0.1 % of frequency)
``settle_start_pct``               settling      frequency error at closure, from the curve
``settle_longest_pulse_ns``        settling      longest UP or DN pulse after closure
``settle_boosted``                 settling      pulses longer than 10 ns after closure
``settle_final_error_ns``          settling      mean error of the last 120 comparisons
``settle_drift_ps``                settling      difference of the two half means
``settle_vint_slope_mv_us``        settling      slope of ``vint`` over the window
``settle_flag_us``                 settling      closure to the rise of the logic's ``locked``
``settle_flag_error_ns``,          settling      mean error and ``vint`` slope over the 20
``settle_flag_vint_slope_mv_us``                 comparisons before ``locked`` rose
``settle_div_edges``,              settling      divided edges and DN flip-flop pulses after
``settle_dn_pulses``                             closure, which must match
``settle_div_step_v``              settling      largest rise of ``div`` in one time step
``settle_wide_in_window``,         settling      rises of ``wide`` and ``ref_miss`` over the
``settle_miss_in_window``                        lock decision's window
``cycles_n``                       ten cycles    integer ratio, 25 at tt
``cycles_band``                    ten cycles    band, at tt the one nearest 1 GHz at the tap
``cycles_fit_lock_v``              ten cycles    lock value from the open-loop runs
``cycles_held_freq_error_pct``     ten cycles    frequency error at that value, pump held
``cycles_start_v``                 ten cycles    ``.ic`` of ``vctrl`` and ``vint``
``cycles_first_freq_error_pct``    ten cycles    VCO frequency over the divided period that
                                                 ends at the first pumped comparison
``cycles_step_ns``                 ten cycles    phase error at the first pumped comparison,
                                                 positive when the divided edge lags
``cycles_end_error_ns``            ten cycles    phase error ten cycles later
``cycles_count_ok``                ten cycles    1 when every divided period holds the ratio
``cycles_sign_ok``                 ten cycles    1 when the VCO speeds up after a lag (slows
                                                 after a lead) and the error shrinks
``cycles_freq_change_pct``         ten cycles    mean VCO frequency change over the cycles
``power_mw``                       ten cycles    ``analog_power_mw`` plus ``logic_power_mw``,
                                                 printed where the ten cycles run at 1 GHz
``power_freq_mhz``                 ten cycles    ratio times 40 MHz
``RUN_cpu_s``, ``RUN_points``,     each run      CPU seconds, accepted and rejected time
``RUN_rejected``                                 points, for ``vco_scan``, ``vco_curve``,
                                                 ``settling``, ``cycles_start``, ``cycles``,
                                                 ``vco_curve_cycles`` (tt)
``cpu_s``, ``points``              all runs      totals
=================================  ============  =============================================

Running it
~~~~~~~~~~

The configured bench runs the two-run form::

    cd /work/main && signoff sim signoff/waspclk.toml loop --corner tt

Outside signoff it runs at tt in ``build/work/loop/run`` with its own header and the
netlists from ``build/xschem``. ``--form whole`` (or ``LOOP_FORM=whole``) runs the whole
transistor loop in its place, and ``--cycles`` sets the count of reference cycles after
closure in the settling or whole run::

    python3 bench/loop.py --folder build/work/loop/mine
    python3 bench/loop.py --form whole --cycles 400

Two-run results
~~~~~~~~~~~~~~~

All runs below are on schematics, through this bench's functions outside signoff, with
headers of the signoff form for ss and ff. The machine was shared with up to five other
jobs, so CPU seconds are likely higher than on an idle machine. The transistor runs took
36 to 56 ms a time point.

=======  =========================  =====  ==========================================  ======  =========
corner   run                        band   result                                      CPU     accepted
                                                                                       (s)     points
=======  =========================  =====  ==========================================  ======  =========
tt       ``vco_scan``               all    band 11 at 1000.1 MHz at the tap (0.895 V)   72      4367
tt       ``vco_curve``              11     lock value 0.8940 V for 1000 MHz             37      2070
tt       ``settling``, 280 cycles   11     locked, see below                            2101    57577
tt       ``cycles_start``           11     1001.3 MHz at 0.8940 V (+0.131 %)            420     8577
tt       ``cycles``                 11     count and sign right, see below              514     11179
ss       ``vco_scan``               all    no band within 0.3 % of 1000 MHz at the      54      4234
                                           tap, band 14 at 960.4 MHz taken with N = 24
ss       ``vco_curve``              14     lock value 0.8475 V for 960 MHz              26      1999
ss       ``cycles_start``           14     960.8 MHz at 0.8475 V (+0.080 %)             336     8213
ss       ``cycles``                 14     count and sign right, see below              454     10885
ff       ``vco_scan``               all    band 7 at 997.6 MHz at the tap (0.940 V)     82      4560
ff       ``vco_curve``              7      lock value 0.9487 V for 1000 MHz             42      2146
ff       ``cycles_start``           7      1001.8 MHz at 0.9487 V (+0.178 %)            499     8971
ff       ``cycles``                 7      count and sign right, see below              602     11380
=======  =========================  =====  ==========================================  ======  =========

The settling run at tt (280 reference cycles after closure, 7.3 us in all) read:

* locked, with the frequency 5.3 % low at closure,
* longest pulse 15.4 ns and 8 boosted comparisons,
* every error within 4 ns from 0.54 us after closure, and ``vint`` within 5 mV of its
  final 0.8749 V from 2.59 us,
* over the last 120 comparisons a mean error of -0.050 ns, half means 38 ps apart and
  ``vint`` moving 0.30 mV/us.

The final ``vint`` equals the lock value that the stand-in's curve gives for 996 MHz
(0.8749 V), as it should.

The bench now takes the settling run's ratio from the ten-cycle run's choice, at
N.f = n_int - 0.1, and leaves band 8 out of that choice, because it is also the bypass
band. In CI's header at tt band 11 runs at 990 MHz at the tap, 1 % below the run above, so
the choice there moves off N = 25. CI first made the settling run at tt alone, with ss and
ff as make targets (``loop-settle-ss`` and ``loop-settle-ff``, recorded below). The bench
now stops the settling run once its lock test has held twice, and CI makes it at every
corner.

Recorded settling runs
~~~~~~~~~~~~~~~~~~~~~~

``make loop-settle-ss`` and ``make loop-settle-ff`` (``signoff sim`` at the corner,
schematic, two-run form with the settling run) read:

====================================  =====================  =====================
figure                                ss                     ff
====================================  =====================  =====================
band, ten-cycle ratio                 11, 23                 5, 22
settling run ratio                    N.f = 22.9             N.f = 21.9
start, from the stand-in's curve      -4.89 %                -7.47 %
longest pulse                         16.9 ns                11.7 ns
comparisons over 10 ns                12                     6
every error within 4 ns from          0.66 us                1.05 us
``vint`` within 5 mV from             4.07 us                2.60 us
mean error, last 120 comparisons      -0.102 ns              0.017 ns
half means apart                      4 ps                   47 ps
``vint`` slope                        0.015 mV/us            0.025 mV/us
``settle_locked``                     1                      1
ten cycles: count, sign               1, 1                   1, 1
first-cycle frequency error           0.030 %                -0.461 %
power (analog plus logic)             4.45 mW                5.18 mW
``locked``                            1                      1
CPU, settling run                     2722 s, 100497 points  4007 s, 88564 points
CPU, whole bench                      3708 s, 125764 points  5750 s, 115328 points
====================================  =====================  =====================

Both runs shared the machine with CI, so their CPU seconds are high. At ff the ten-cycle
run's first-cycle error of -0.46 % is over the 0.1 % aimed at, although its count and sign
are right. The cause was a DN pulse pumped before the first comparison (failure note
"Ten-cycle run pumped before its first comparison at ff"). With the reference stepped at
that comparison, the error reads -0.116 % at ff.

The ten-cycle runs, with the start moved by the held run's error:

==============================  =========  =========  =========
figure                          tt         ss         ff
==============================  =========  =========  =========
``cycles_n``                    25         24         25
``cycles_fit_lock_v``           0.8940     0.8475     0.9487
``cycles_start_v``              0.8877     0.8425     0.9417
``cycles_first_freq_error_pct`` 0.032      0.019      -0.092
``cycles_step_ns``              2.26       2.14       -1.51
``cycles_end_error_ns``         0.55       0.67       -0.38
``cycles_freq_change_pct``      0.66       0.57       -0.36
``cycles_count_ok``             1          1          1
``cycles_sign_ok``              1          1          1
``analog_power_mw``             4.56       4.02       4.87
==============================  =========  =========  =========

At ff the divided edge leads, because band 8 is faster than band 7 there. The first ff
run placed a lag and started wrapped (see Ten-cycle run at ff started with a wrapped
PFD), and the figures above are from the run after that fix. At tt the first ten-cycle
run, made before the start was moved and with the logic's full manual-band wait, showed
the right count and sign but a first-cycle error of 0.15 %. The logic's share of power at
tt is 0.74 mW (OpenSTA, 25 ns divided clock), so ``power_mw`` is 5.30 mW there, from the
ten-cycle run on schematics.

At tt the loop therefore reads locked (settling run locked, count and sign right). At ss
and ff only the ten-cycle run has been made.

With every figure in, the bench took 3144 s (52 minutes) of CPU and 83770 time points at
tt on this machine, against a target of about 12 minutes. The settling run alone took 35
minutes. It has about 200 time points a reference cycle, almost all in the clusters at the
reference, divided and logic edges, and the transistor blocks left in it cost about 36 ms
a point. A largest step ten times longer, tried with the first stand-in over the first
microsecond, cut the points a cycle by only about 15 %.

The transistor runs use a 50 ps largest step at reltol 1e-3. In the open-loop run band 11
at tt, through the bias leaf, runs at 1000.15 MHz at the tap against 1007.05 MHz at 5 ps
and reltol 1e-4, and in the loop deck with the pump held it runs at 1001.3 MHz at about
the same ``vctrl``. The transistor runs are therefore 0.57 to 0.69 % slow, over the 0.3 %
asked. The same ring on an ideal 10 uA runs at 1012.68 MHz at 5 ps, so the bias leaf takes
0.56 % off. Each run takes its start from runs at its own tolerances, so the loop locks
where its own ring says, about 30 mV above the value an accurate run would give. A 20 ps
step was not tried here, because it would multiply the transistor runs' time points by
about 2.5.

The whole transistor run stays a make target (``loop-whole-tt`` and the same for ss and
ff). It runs at N.f = 24.9 from the lock value of the open-loop curve, moved and with the
reference placed from a run with the pump held off as above, and applies the same lock
decision. It was not run after the change to the two-run form.

First loop bench
----------------

The sections below record the first loop bench and its bring-up runs.

Bench setup
~~~~~~~~~~~

============================  ==============================================================
item                          setting
============================  ==============================================================
reference                     40 MHz pulse, 100 ps edges, 100 Ohm and a kit buffer
bias                          10 uA DC from ``avdd`` into ``ibias``
ratio                         ``n_int`` 24, ``n_frac`` 58982 (N.f = 24.9, 996 MHz)
band                          ``band_manual`` high, ``band_set`` 11 at tt, 10 at ss
                              and ff (11 with the behavioural VCO)
filter start                  ``.ic`` of ``vctrl`` and ``vint`` at 0.86 V at tt, near
                              the lock value, else at the middle tap (0.85 V at
                              1.71 V, scaled with vdd)
initial phase error           divided edge 2 ns ahead of the reference at the first
                              pumped comparison
integration                   trap, one thread, 50 ps largest step, ``xtrtol`` 7,
                              reltol 1e-3
stop                          0.4 us closure run, then 2.2 us of simulated time
============================  ==============================================================

The logic starts in bypass with the filter preset to the middle tap and closes the loop
13 divided cycles after reset (about 320 ns). A short closure run finds the divided edge
of the first pumped comparison, and the main run places the reference edge 2 ns after it.
We start with the divided edge ahead because in bypass the divider runs at ``n_int`` and
is faster than the reference, so the PFD already holds DN pulses. A start with the edge
behind made the PFD pair it with the next reference edge, and the loop pumped down for
22 ns a cycle.

During bring-up the band was the one whose frequency at the middle tap lies nearest
996 MHz in the VCO bench (band 10, 981 MHz at 0.895 V). In the whole transistor loop band
10 locks near 1.04 V instead, so the configured run at tt uses band 11 (see the whole-loop
runs below).
The filter is started by ``.ic`` because the logic's outputs are low at the operating point,
which leaves the preset released there. The preset reaches the filter through the tap
string and a transmission gate, with a time constant near 1 us, so it does not settle
within the 320 ns before closure.

The bench reads the reference and divided edges at the PFD inputs and prints these
figures:

=====================  ===================================================================
figure                 meaning
=====================  ===================================================================
``locked``             1 when the last 40 phase errors lie within 4 ns and the means of
                       their two halves differ by less than 1 ns
``settle_us``          from closure to the cycle after which every error stays within 4 ns
``freq_settle_us``     from closure until ``vint`` stays within 5 mV of its final mean
                       (0.1 % of frequency)
``initial_error_ns``   first measured phase error, positive when the divided edge lags
``final_error_ns``     mean phase error over the last 40 cycles
``vint_v``             mean ``vint`` over the last 40 cycles
``power_mw``           ``avdd`` and ``dvdd`` power over the last 40 cycles
``cpu_s``              CPU seconds of both ngspice runs
``points_accepted``    accepted time points of the main run
``points_rejected``    rejected time points of the main run
=====================  ===================================================================

The bench exits non-zero if ngspice fails, an edge or a measurement is missing, or the
phase error is still outside the window at the end of the run.

Note that a 2 ns start lies inside the 4 ns window, so ``settle_us`` is small whenever the
loop pulls in without a slip. ``freq_settle_us`` shows the acquisition itself.

Running the first bench
~~~~~~~~~~~~~~~~~~~~~~~

The first bench ran every block on transistors in one run. For bring-up it could keep
blocks on their stand-ins from ``spice/behavioural.spice``, which have the same port
orders::

    python3 bench/loop.py --behavioural all
    python3 bench/loop.py --behavioural bias,pdvc,pump --folder build/work/loop/mine
    LOOP_BEHAVIOURAL=pump,pdvc LOOP_STOP_US=3 python3 bench/loop.py

``--stop-us`` (``LOOP_STOP_US``) shortened the main run and ``--band`` overrode the band.
The stand-ins are never part of the product netlist. The bench no longer has these
options.

Swap results
~~~~~~~~~~~~

We closed the loop first with every analog block behavioural and the real logic, then put
blocks back on transistors. All runs are at tt on schematics. The blocks not listed stayed
behavioural. The first four runs used two closure runs, the later ones one, which leaves
the initial error within about 0.5 ns of 2 ns.

===  ==========================  ======  =========  ==============  =========  ======  =========  =========  =======
run  blocks on transistors       locked  settle     freq. settle    initial    stop    CPU        accepted   rejected
                                         (us)       (us)            (ns)       (us)    (s)        points     points
===  ==========================  ======  =========  ==============  =========  ======  =========  =========  =======
0    none                        1       0.023      not printed     -2.004     4.0     593        415156     88769
1    lpf                         1       0.023      1.68            -2.011     4.0     1167       427499     157080
2    lpf, pump, pdvc (first      0       none       3.68            -2.000     4.0     1593       439664     162305
     pump netlist)
3    lpf, pfd                    1       0.023      1.62            -2.009     3.5     2447       214853     79633
4    lpf, vco, outbuf            1       0.023      1.71            -2.433     3.4     820        202109     82264
5    lpf, vco, outbuf, mmd       1       0.023      1.68            -2.607     3.4     1731       201404     90062
6    lpf, pump, pdvc (revised    1       0.023      1.87            -2.140     3.4     965        210263     75085
     pump netlist)
7    lpf, bias                   1       0.023      1.86            -2.136     3.4     514        204693     73247
8    lpf, clkmux                 1       0.023      1.64            -2.137     3.0     1299       192167     67575
===  ==========================  ======  =========  ==============  =========  ======  =========  =========  =======

Run 2 failed because the pump's UP source stayed off after ``pump_en`` rose (see the
failure note on the pump enable), and run 6 locked with the revised pump. In lock the
filter sat at 0.941 V with the VCO on transistors (runs 4 and 5) and at 0.918 to 0.923 V
with the behavioural VCO. Runs 4 and 5 drew 3.4 and 3.6 mW from the core, almost all of
it in the VCO and output buffer.

The swaps were made on separate branches from run 1 rather than one after another,
because each run took 10 to 40 minutes. Every block has locked on transistors in one of
them, and the whole transistor loop follows below. The two settling figures show the acquisition from a
1.5 % frequency error with the VCO on transistors, and from 0.7 % with the behavioural
VCO, whose band 11 runs at 990 MHz at the middle tap.

Whole loop on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

With every block on transistors the first closure run at tt cost 1350 s of CPU per
simulated microsecond at reltol 1e-4 (56 accepted and 25 rejected time points a
nanosecond, about 17 ms a point for some 800 transistors). A 0.4 us closure run and a
4 us main run would have needed about 99 minutes.

The configured run therefore uses ngspice's default reltol of 1e-3 for the loop alone.
Over the first 150 ns of the whole loop at tt that ran 2.3 times faster (106 s against
245 s), and the closure run then took 200 s with 22 accepted points a nanosecond. The
main run is 2.2 us long, which covers closure near 0.33 us, the settling and the 40-cycle
lock window. The coarser run slows the ring slightly, so the lock value of ``vctrl`` in
this run is not the one of the block bench.

These whole-loop runs were made at tt through ``signoff sim`` or ``signoff run``, every
block on the schematic:

===  ======================================  ======  ===========  ==========  ========  ======
run  start                                   locked  final error  vint at     power     CPU
                                                     (ns)         end (V)     (mW)      (s)
===  ======================================  ======  ===========  ==========  ========  ======
A    band 10, 0.94 V, 1.8 us                 0       3.67         0.974       4.95      1044
B    band 10, 0.975 V, 2.2 us                1       2.38         1.006       4.95      1346
C    band 11, 0.86 V, 2.2 us                 1       1.33         0.893       4.94      1389
===  ======================================  ======  ===========  ==========  ========  ======

In runs A and B the filter was still rising when the run ended (``vint`` went from 0.96 V
at closure to 1.02 V at 2.2 us in run B, about 30 mV a microsecond and slowing), so band 10
locks near 1.04 V in the whole transistor loop. That is 0.1 V above the bring-up runs with
the VCO on transistors, where the bias leaf was behavioural. The copy error of the
transistor bias leaf is the likely cause, but this has not been checked. Run B passed the
lock test while still pulling in, with the mean error falling from 3.2 ns to 1.9 ns over
its last microsecond. Band 11 lies about 4 % above band 10, which puts its lock value near
the middle tap, where the logic's preset leaves the filter at closure, so run C starts
there.

Power is 4.5 mW for the core and 0.43 mW for the logic (OpenSTA on the synthesised
netlist at the run's divided clock, with activity from a gate-level simulation).

Bring-up cost estimates
~~~~~~~~~~~~~~~~~~~~~~~

At reltol 1e-4 the whole run would have been far over the 30 minutes that the plan allows
a corner, which would have called for the plan's two-run form. At reltol 1e-3 and 2.6 us
of simulated time it takes 22 minutes of CPU at tt, so the whole run serves and the
two-run form is not built. Before ``xtrtol`` was set, ngspice held trtol at 1 because of
the XSPICE bridges, and the same closure run advanced at about half the rate.
