Real-number block models
========================

The models in ``model/`` close the loop around the real ``waspclk_ctrl`` in Icarus Verilog
(``iverilog -g2012``). They are event driven: no VCO edge is simulated except where the clock
mux needs one, so a 1 ms lock case runs in about 20 s of CPU. Every block reads its
figures from one parameter file, named by the plusarg ``+params=<path>``.

Blocks
------

=================  =====================================================================
file               contents
=================  =====================================================================
``params.sv``      package ``waspclk_params``: reader of the parameter file and the
                   table look-ups
``filter.sv``      R, C1 and C2 with the preset taps, solved in closed form
``vco.sv``         VCO and output buffer as a phase integrator
``divider.sv``     multi-modulus divider
``pfd_pump.sv``    tristate PFD, registered ``wide``, missing-edge latch, PDVC and pump
``clkmux.sv``      glitch-free mux with a two-flop synchroniser on each input clock
``waspclk_model``  top with the control logic, reference path to the logic and hooks
=================  =====================================================================

Filter
~~~~~~

With pump currents Ic into ``vctrl`` (C2) and Ii into ``vint`` (C1) held constant between
events, the mean voltage (C1·vint + C2·vctrl)/(C1 + C2) ramps at (Ic + Ii)/(C1 + C2), and
the difference d = vctrl − vint relaxes towards R·(Ic·C1 − Ii·C2)/(C1 + C2) with
τ = R·C1·C2/(C1 + C2). Each node is therefore a + b·t + c·exp(−t/τ) until the next event,
and the filter hands these coefficients to the VCO and the pump at every change.

While ``preset`` is not 00 both nodes relax to ``preset_v`` of that code with
``preset_tau_s``, which stands for the tap string and switch of the transistor filter. The
pump currents are ignored then, because the logic keeps the pump off during a preset.

VCO
~~~

The frequency is the band's ``vco_point`` table, interpolated linearly in ``vctrl`` and
clamped at the end points, times 1 + ``vco_tempco_per_c``·(T − ``temp_c``). T is the
model's ``temp_c`` input, which a testbench must set to the table's own ``temp_c`` unless
it drifts the temperature on purpose. Between two
events the model takes the straight piece of the table at the control voltage of the first
event, so the phase integral and its inverse are closed form and the time of the next
divided edge is found by Newton steps. Where ``vctrl`` crosses a table point between two
events the piece is slightly off. With ``emit`` high, or while ``sel`` and ``used_pll``
differ, the VCO also toggles ``clk`` at the current frequency for the mux.

Divider
~~~~~~~

The divider asks the VCO for the phase ``mod`` cycles after the last divided edge. The
divided edge follows that VCO edge by ``div_delay_s``. The ratio is read 5 ns after the
divided edge, so a ratio loaded by the logic right after an edge sets the period that this
edge starts, as in the transistor chain.

PFD and pump
~~~~~~~~~~~~

The first edge of a comparison starts an UP (reference first) or DN pulse. Its current at
pulse age τ is the slope of the ``pump_q`` table at error ±τ, at the control voltage of the
pulse start, so the charge delivered by the time the second edge arrives is the table's
charge for that error. During the reset overlap (``pump_reset_s``) the table's charge at
zero error is added. Stretches of the table with a constant slope cost one event.

* ``wide`` rises when a pulse reaches ``pfd_wide_s`` and falls one reference period later
  unless another pulse sets it again.
* While ``hold_en`` is high, a pulse that reaches ``pfd_miss_s`` sets ``ref_miss``, which
  gates UP and DN until the next reference rising edge clears it. As in the PFD schematic,
  the latch does not reset the PFD. The edge that ends a gated pulse still ends its
  comparison, and the releasing reference edge starts no pulse of its own.
* While ``ref_miss`` is set the filter's join switch ties ``vctrl`` and ``vint``. The
  switch is 1.8 kOhm at worst (ss, middle of the window; a DC run of the ``lpf`` schematic
  with each corner's header, outside CI), 9 ns on C2, so the model sets
  both nodes to their charge-weighted mean at once and keeps them equal until the latch
  clears.
* With ``pump_en`` low the pump is tristated and only ``pump_leak_a`` leaves ``vctrl``.
* The plusarg ``+no_boost`` (or the parameter ``NO_BOOST``) drops the ``vint`` charge, which
  leaves the base path alone.

Reference path to the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic sees the reference 100 ps late. When ``aperture_s`` is above zero, a falling
reference edge that reaches the logic within half the aperture of a divided rising edge
is moved 1 ps after or 1 ps before that edge at random, with a fixed seed. Every sample of
the Gray counter at that divided edge then reads the old count or the new one, as a latch
inside its setup window would, and a late edge is seen at the next divided edge. No edge
is dropped. The model knows each divided edge ``div_delay_s`` ahead, so it stops with
``$fatal`` when half the aperture and the 100 ps exceed ``div_delay_s``.

Parameter file
--------------

One record a line, ``#`` starts a comment, fields are separated by white space and given in
SI units. An unknown key, a missing required key or an unparsed line stops the simulation
with ``$fatal``. Every key is required.

===============================================  ==========================================
record                                           meaning
===============================================  ==========================================
``corner NAME``                                  tt, ss, ff or a crossing name
``temp_c T``, ``vdd_v V``                        corner temperature and supply
``fref_hz F``                                    reference frequency (40e6)
``vco_point BAND VCTRL_V F_HZ``                  frequency of BAND at VCTRL, at least 0.45,
                                                 0.85 and 1.25 V for every band
``vco_tempco_per_c K``                           relative frequency change per degree C
``window_v VMIN VMAX``                           control window of the pump
``pump_q VCTRL_V ERROR_S Q_CTRL_C Q_INT_C``      net charge per comparison into ``vctrl``
                                                 and ``vint``; a full grid of at least three
                                                 control voltages with a zero error
``pump_reset_s T``                               PFD reset overlap
``pump_leak_a I``, ``pump_leak_hot_a I``         tristated leakage at the corner and at
                                                 125 C (positive discharges)
``filter_r_ohm R``                               R between ``vctrl`` and ``vint``
``filter_c1_f C``, ``filter_c2_f C``             C1 at ``vint``, C2 at ``vctrl``
``preset_v CODE V``                              tap voltage of preset codes 1, 2 and 3
``preset_tau_s T``                               time constant of a preset
``div_delay_s T``                                divided edge after the VCO edge
``pfd_wide_s T``                                 pulse width that sets ``wide``, reset
                                                 overlap included
``pfd_miss_s T``                                 lead that sets ``ref_miss``
===============================================  ==========================================

The model bench writes the file from its block runs at the corner. The two PFD timers come
from a transient of the PFD alone (the pump's driver gates as loads, ``hold_en`` high) with
leads rising from 4 to 8 ns in 0.5 ns steps on each sign, each timer taken halfway between
the last lead that did not set its flag and the first that did. Because the leads step by
0.5 ns, this run takes reltol 1e-3 and a 200 ps largest step, where the blocks take 1e-4.

Timing window
~~~~~~~~~~~~~

We state the PFD's timing window once, as OR pulse widths (UP or DN high, reset overlap
included), so that the locked pulses, both timers and the PDVC's knee can be compared
directly. The locked pulse is the longest lead of the model's locked runs at both ends of
the window (10,000 comparisons each) plus the reset pulse. The timers are the timer run's
leads plus the reset pulse, within 0.25 ns because the leads step by 0.5 ns. The knee is
the charge sweep's shortest pulse that puts 50 fC into ``vint``. Each margin is taken from
the longest locked pulse, and for the reset pulse it is the locked lead that the reset
leaves for the MASH excursion and the static offset. ``wide`` and the latch must clear the
locked pulse by 1 ns or more.

The figures below come from the model bench at each corner (``signoff sim
signoff/waspclk.toml model --corner CORNER``, schematic blocks with the extracted pump) on
the version that put the one-shot timers back, with the timer run at its present leads and
tolerance. The bench prints them as ``locked_pulse_ns``, ``wide_pulse_ns``,
``miss_pulse_ns``, ``pump_knee_ns``, ``pump_reset_ns`` and their margins.

=========================  ==================  ==================  ==================
OR pulse width (margin)    tt                  ss                  ff
=========================  ==================  ==================  ==================
longest locked pulse       4.02 ns             4.24 ns             3.88 ns
``wide``                   6.43 ns (2.41)      7.26 ns (3.03)      5.19 ns (1.31)
missing-edge latch         7.43 ns (3.41)      8.26 ns (4.03)      6.19 ns (2.31)
PDVC knee                  6.79 ns (2.77)      7.25 ns (3.02)      5.99 ns (2.11)
reset pulse                0.69 ns (3.33)      1.02 ns (3.22)      0.44 ns (3.44)
=========================  ==================  ==================  ==================

Neither flag rose in the locked runs at any corner. Note that ``wide`` fires before the knee
at tt and ff, and within the timer run's resolution of it at ss, so a boosted comparison
counts as wide.

The files in ``tests/cases/model_{tt,ss,ff}.params`` are written by
``tests/cases/make_model_params.py`` from the VCO bench runs on the schematic
(``signoff sim signoff/waspclk.toml vco --corner CORNER``). The generator also measures R,
C1, C2, the preset taps and the preset time constant of the ``lpf`` schematic with the
header of the same run. The pump table, leakage, ``div_delay_s`` and ``pump_reset_s`` are
estimates from bench figures and the plan, and each file says so. ``model_fold.params`` is
the tt table scaled so that band 8 runs at 870 MHz at the middle tap.

Logic bench
-----------

``bench/logic.py`` compiles ``tb/logic_bench.sv`` with the models and the real logic, runs
it, and prints ``failures``, ``cases``, ``reset_unknown``, ``cpu_s`` (CPU seconds of the
compile, the run and the reset test, from the child processes) and ``points = 0``, since
no SPICE runs. It exits non-zero if compiling or running fails, if an expected line is
missing, or if the reset test (``bench/logic_reset.py``) is missing. Each start powers up
with both filter nodes at 0 V, releases ``rst_n`` after 200 ns and raises ``pll_en`` 5 us
later. The model runs at the table's ``temp_c`` with a 150 ps aperture in every case and
every state. A loss of reference is timed from the first missing rising edge, with the
reference stopped either high or low.

We take the loop as settled at a sample when all of these hold:

* ``pump_en`` is high and 256 comparisons have passed since it rose,
* the mean phase error of the last 128 comparisons lies within 0.2 ns of the mean of the
  128 before,
* ``vint`` moved less than 1 mV over the last microsecond.

The cold start samples this every 0.25 us from ``pll_en`` rising to 40 us later. Lock time
(``lock_us``) is the start of the last run of settled samples, found backwards from 40 us,
so a loop that is still pulling in when ``locked`` rises is not counted as locked. Because
the test needs 256 comparisons after closure, ``lock_us`` is at least 6.4 us after the
pump is turned on. The rise of ``locked`` (64 divided cycles without ``wide``) is a status
output and is printed apart as ``flag_us``.

The specification's cases count in ``failures`` and ``cases``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - pass rule
   * - Cold start at N.f 20.0, 22.5, 24.9 and 25.0 with the tt, ss and ff tables
     - 40 us after ``pll_en`` rises, ``locked`` is high and the loop is settled.
       ``cal_fail`` low. The band is the one whose frequency at the middle preset lies
       nearest N.f·40 MHz, or its neighbour when the two distances differ by less than
       1.6 % of the target (the count's resolution).
   * - Slow divided clock (``model_fold.params``, N.f 25.0)
     - the search leaves band 8 upwards
   * - Reference loss and return, stopped high and stopped low, at tt and N.f 22.5
     - ``ref_lost`` within three reference periods of the first missing rising edge, and
       ``ref_lost`` high with ``pump_en`` low 2 us later. With the reference back and then
       ``pll_en`` low, ``using_pll`` and ``used_pll`` are 0 after 3 us and no pulse on
       ``clk_out`` is shorter than 400 ps.
   * - N.f 30.0 at tt, and N.f 27.9 with the ss table
     - ``cal_fail`` high and the output in bypass. At 27.9 the search must end on band 15.

The review cases print a figure each and do not count in ``failures``:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - case
     - figure
   * - R4
     - divided cycles from the first reference edge on the new phase to ``locked`` low and
       to ``ref_lost`` high, for a 10 ns reference phase step of each sign in lock at tt,
       with the widths of the next ten comparisons and the logic's synchronised ``wide``
       at each divided edge. The review asks for ``locked`` low within six cycles. In a
       second part the divided clock is made to lead by 15 ns when the lock count of a
       closure at tt reaches 40. The line gives the pulses that set ``wide``, the
       comparisons from the step to ``locked`` and from the last such pulse to ``locked``,
       which must be 64 or more.
   * - R5
     - ``using_pll`` held at 1 for 2 us after ``pll_en`` falls with the reference still
       stopped
   * - S5
     - the same with ``pll_en`` falling 5 ns after ``ref_lost``
   * - S4
     - reference periods to ``ref_lost`` for a reference stopped high and low 300 ns after
       loop closure at tt (three or fewer)
   * - C3
     - holdover at ss with the filter moved so that the VCO runs 1 % off, the reference
       back, then ``pll_en`` low: whether the IP returned to bypass and the shortest pulse
       on ``clk_out`` (400 ps or more)
   * - C6
     - reference periods to ``ref_lost`` for a reference stopped high and low 1 us into the
       first count of the band search at ss and N.f 25.0, with the divided period then
   * - S2
     - lock at -40 C on the tt table, then 1 C steps up to 125 C over 200 us with the
       table's ``vco_tempco_per_c``: drops of ``locked``, ``ref_lost`` flags and ``vctrl``
       before and after
   * - C2
     - false ``ref_lost`` flags and edges inside the aperture from ``pll_en`` to closure,
       over six starts each: the ff table at N.f 24.9 (divided clock near 41 MHz), and the
       ff table scaled by 1.25 at N.f 19.5, so that band 8 over 19 runs near 65 MHz, a
       clock no table reaches with a legal ratio. Then the same from ``pll_en`` through 1 ms
       in lock at N.f 20.53125 and 24.9 on the tt table.

Model against transistors
-------------------------

``bench/agree.py`` runs inside the loop bench after its two transistor runs. It measures
what the model needs in the loop bench's own folder (the pump's charge per comparison at
the control voltages the runs start from, at errors of 0, ±2, ±4, ±8, ±10 and ±15 ns, the
filter, the taps and the leakage), takes the VCO from the bench's own scan, and runs the
real-number models under Icarus (``tb/agree.sv``) from the state of each transistor run at
the pump's enable, with the divider words that run used. In the settling run those words
are read back from the stand-in's phase integral, each period rounded with the remainder
of the one before, since the stand-in places an edge within a time step.

The figures are:

* ``agree_cycles_pct``, the largest difference of the phase errors over the ten cycles,
  in percent of the step,
* ``agree_path_pct``, the largest difference of the settling run's divided edges, in
  percent of the transistor run's largest distance from its final phase,
* ``agree_time_pct``, the difference of the settling times (every error inside 4 ns from
  then on), in percent of the transistor's,
* ``step_error_pct``, the worst of the three, which the row ``agree`` judges.

A model ring 0.5 % off gives 24 to 45 % on the ten-cycle runs, so the row catches it.
The clean-clone CI run of this version read (loop bench, schematic):

=========================  ======  ======  ======
figure                     tt      ss      ff
=========================  ======  ======  ======
``agree_cycles_pct``       3.86    4.66    2.90
``agree_path_pct``         3.63    4.47    9.05
``agree_time_pct``         9.35    26.2    0.07
settling, transistors      0.54    0.66    1.05   us
settling, model            0.59    0.83    1.05   us
settling, model, no boost  1.34    1.83    1.53   us
=========================  ======  ======  ======

At ss the model's tail stays about 0.5 ns nearer the edge of the 4 ns window than the
transistors' for some 30 comparisons, which moves its settling time by 0.17 us although
the paths agree within 4.5 %. The row is pending there. We reran the judgement on the ss
folder of that CI run three ways (``build/work/me/agree_try.py``, not kept): as built
(26.21 %), with the pump table measured at four control voltages along the settling run
in place of two (26.20 %), and with comparisons every 1 ns from 1 to 6 ns (26.20 %). The
model's settling comparison did not move, so the pump table is not what differs.

The last line is what the PDVC buys: from the settling run's start, 5 to 7.5 % low in
frequency, the boost halves the settling time or better at tt and ss. In the cold start
from sequencer release the band search leaves most pulses under the knee, and the model
locks 0.25 to 1 us later with the boost than without it (``lock_us`` 18.0, 19.0 and
17.25 us against ``lock_us_no_boost`` 17.5, 18.0 and 17.0 us at tt, ss and ff).

Last run
--------

These figures come from the model with the real logic
(``SIGNOFF_NETLIST=x SIGNOFF_HEADER=x python3 bench/logic.py --folder
build/work/logic5/final``). The run printed ``failures = 0``, ``cases = 3``,
``reset_unknown = 0`` and ``cpu_s = 75.0``.

======  ===============================================================================
case    result
======  ===============================================================================
cold    all twelve starts pass. ``locked`` rises 9.77 to 10.95 us and the loop is settled
        14.75 to 17.50 us after ``pll_en``. Three starts end on the accepted neighbour
        (tt 25.0 on band 10, ss 22.5 on band 10, ss 24.9 on band 15)
R4      a 10 ns step of either sign drops ``locked`` after 6 cycles with no ``ref_lost``.
        With the divided clock 15 ns ahead in closure, 7 pulses set ``wide`` and
        ``locked`` rose 75 comparisons after the step, 68 after the last wide pulse
R5, S5  ``using_pll`` held at 1
S4      flag after 1.02 periods (stopped high) and 2.12 periods (stopped low)
C3      VCO 1.00 % off in holdover, return to bypass, shortest pulse 550 ps
C6      divided period 28.8 ns, flag after 0.26 periods (high) and 1.05 periods (low)
S2      no drop of ``locked`` and no ``ref_lost``, ``vctrl`` from 0.942 V to 0.825 V
C2      no false ``ref_lost`` in any run. Searches with divided clocks of 35.3 to
        47.0 MHz had 14 edges inside the aperture, those of 38.7 to 65.8 MHz had 27.
        The two runs through 1 ms of lock had one edge each, counted from ``pll_en``
======  ===============================================================================

In lock the falling reference edge lies about half a reference period from every divided
edge, so the aperture is not reached there, and C2 is exercised by the band search. The
former ss failures at N.f 20.0 and 24.9 came from the old rule, which checked settling
7 us after ``locked`` rose. The loop then still had a tail of 0.5 to 1 ns that decays with
about 1.4 us (near R·C1 = 1.69 us at ss), while the pulses were already under 5 ns.
