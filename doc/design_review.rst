Design review
=============

The plan was reviewed twice before design work, by reading and arithmetic, and the changes
that followed (see Changes to the plan) were reviewed once more in the same way. Each
finding below gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. A test marked "not built yet" stands in the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A single reference toggle sampled by a divided clock slower than 40 MHz folds its
       count. At N.f = 25.0 band 8 reads 75 against 64 and the search walks to band 0.
     - high
     - Divide-by-8 counter on the falling reference edge, window of 16 changes.
     - Logic bench cold starts at N.f 20.0, 22.5, 24.9 and 25.0 with the tt, ss and ff
       band tables, and a divided clock at 0.87 of the reference.
     - fixed. The logic bench (model) picks the exact band or its neighbour within the
       count's 1.6 % in all twelve cold starts, and the slow divided clock steps up from
       band 8 to band 12. The counter is Gray-coded (see D1)
   * - R2
     - Bands judged only at the preset. At ss band 15 reads 934 MHz at 0.85 V and sets
       ``cal_fail`` although it reaches 1012 MHz at 1.25 V.
     - high
     - Keep the nearer neighbour, then repeat the count at the window end over 256
       periods before ``cal_fail``.
     - Model cold start at ss for N.f 24.0, 24.5, 25.0, and N.f = 30.0 at tt ending on
       band 15.
     - fixed. In the logic bench (model) ss N.f 24.9 and 25.0 lock on band 15 and 14,
       N.f 27.9 with the ss table ends on band 15 after the range check with
       ``cal_fail``, and N.f 30.0 is refused by the modulus check. ss N.f 24.0 and 24.5
       were not run
   * - R3
     - After a lost reference the held DN pulses repeat at every divided edge and the
       flag comes 3.1 to 4 periods late, with 1.9 to 3.8 % departure.
     - high
     - Missing-edge latch ``ref_miss`` in the PFD ends the held pulse. The flag itself
       now comes from the reference count alone (see Changes to the plan, "Loss of
       reference in every state"), because a long UP pulse in lock also sets
       ``ref_miss``.
     - Pump bench with the reference stopped prints the one DN pulse width
       (``pump.miss_pulse_ns``) and the further pulses over three divided periods
       (``pump.miss_extra``, own row ``pfd_miss``). Model rows ``lor_flag`` and
       ``lor_hold`` at every corner.
     - fixed. One pulse of 6.2 ns at tt (4.4 at ff, 8.5 at ss) and no further pulse, on
       the schematic. The model bench at tt flags the loss after 2.03 periods with
       1.12 % departure over the 10 us that follow (``lor_flag``, ``lor_hold`` met)
   * - R4
     - A live ``wide`` is gone before the next divided edge, so the lock detector never
       sees it.
     - medium
     - Register ``wide`` in the PFD with flip-flops on delayed clocks, held a period.
     - Pump bench prints ``pump.wide_lead`` (15 ns lead of each clock) and
       ``pump.wide_lock`` (own rows ``pfd_wide`` and ``pfd_wide_lock``). Logic bench
       phase steps of 10 ns of each sign in lock, and closure with div leading by 15 ns.
     - fixed. Flag met at tt, ss and ff on the schematic. In the logic bench (model)
       both steps drop ``locked`` after 6 cycles, and after the 15 ns closure ``locked``
       rises 68 comparisons after the last wide pulse
   * - R5
     - ``pll_en`` low in holdover returns to bypass and ``clk_out`` stops on the dead
       reference.
     - medium
     - Live ``ref_present``; stay on the PLL until it is high.
     - Logic bench and mux bench with the reference stopped.
     - fixed. In the logic bench (model) ``using_pll`` stays 1 with ``pll_en`` low
       while the reference is stopped. The mux bench holds the output low while the
       reference is stopped during a PLL-to-bypass request
   * - R6
     - The loop gain spread left out the filter's corners, giving 29 deg at 400 uA at
       ss and 125 C.
     - high
     - V-to-I resistor of the filter's own poly, Kvco/f held to 15 %.
     - VCO bench prints ``vco.kvco_f_min`` and ``vco.kvco_f_max`` at every corner. Model
       ``pm_base`` and ``pm_boost`` not built yet.
     - V-to-I of the filter's poly built. Kvco/f is 0.14 to 0.17 /V at ss and 0.28 to
       0.31 /V at ff (vco bench, schematic), outside 15 % because Kvco follows 1/R by
       design, so the model must take Kvco per band and corner
   * - R7
     - Pump mismatch folds a 64-cycle MASH pattern into a -31 dBc spur at
       N.f = 20.53125.
     - high
     - Odd start of the first accumulator at every closure, pump designed for 2 %.
     - MASH check (range, sum over 2^17 cycles, odd start at every closure) in
       ``make test``. Model spur sweep not built yet.
     - odd start built and checked. Pump mismatch is 2.1 % at tt and 3.2 % worst of ten
       samples, above the 2 % target
   * - R8
     - MASH noise is flat from the pole to 20 MHz and was under-budgeted (26 ps, not 15).
     - medium
     - Budget it at its true size, keep C2 at 4 pF or more.
     - Budget unit test with the known answer in ``make test``: the nominal loop gives
       20.9 ps at 1000 MHz and 26.2 ps at 800 MHz from the MASH term alone (loop
       equations, an estimate). Model bench ``jitter`` at every corner.
     - budget built, its test met; see the model bench's jitter figures below
   * - R9
     - The transistor loop may pass 30 minutes a corner.
     - medium
     - The loop bench records CPU seconds and time points; the two-run form serves
       where the whole run is too long.
     - Loop bench prints the CPU seconds and time points of each run and their totals.
     - replaced by L7. The two-run form serves in CI, and the whole run is the make
       target ``loop-whole-CORNER``, not run since the change

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - 400 uA through R needs 2.5 V. One long pulse from 0.85 V leaves the pump's window
       at 10 ns and rails ``vctrl`` near 16 ns, so the mean current into C1 can't pass
       137 uA and the boost is lost, while ``pump_boost`` and the margins still pass.
     - high
     - The boost current goes straight into C1 (port ``vint``). Margin at 400 uA becomes
       38 deg at typical.
     - A 20 ns UP pulse from 0.85 V peaks ``vctrl`` at 1.19 V at tt (1.18 at ss, 1.20
       at ff) with the pump still at 600 uA, in short runs of the pump cells outside
       the bench. A transistor loop run from a phase error above 10 ns is not built yet.
     - fixed in the circuit
   * - S2
     - A band fixed after search drifts with temperature. A part that locks at -40 C and
       drifts 6 % by 125 C leaves the window and nothing searches again.
     - medium
     - Measure the drift at a fixed code and bound it.
     - VCO bench prints ``vco.temp_drift_pct`` at every corner, held by the own row
       ``vco_drift`` at 3 %. Logic bench (model): lock at -40 C on the tt table, then
       the VCO drifts to 125 C over 200 us.
     - reduced from 9.2 % to 1.6 % at tt, 2.5 % at ss and 4.2 % at ff by a resistor in
       the bias diode's source, then to 0.74, 1.26 and 1.12 % with a second one in the
       V-to-I diode's source (vco bench, ``signoff sim`` on the schematic; see VCO drift
       over temperature). The loop bench locks at every corner on this VCO (failure note
       on the degenerated reference). With the bench fed through the bias leaf and the
       V-to-I mirror and DAC enable widened, 0.03, 2.64 and 1.37 % (vco bench, ``signoff
       sim`` on the schematic; failure note on band 15 at ss, 1.71 V, -40 C). In the
       logic bench the loop stays locked with no flag while ``vctrl`` moves from 0.942 to
       0.825 V (the ramp is far faster than a real one)
   * - S3
     - ``ibias`` has no tolerance. With 5 % low current at ss band 15 tops out near
       980 MHz and N.f = 25.0 fails.
     - medium
     - ``ibias`` is 10 uA within 5 %. The VCO bench feeds the ring through the bias leaf
       and takes ``vco.fmax_mhz`` at 9.5 uA, also at -40 C, and ``vco.fmin_mhz`` at
       10.5 uA.
     - VCO bench, rows ``vco_high``, ``vco_high_cold`` and ``vco_low``. The pump bench
       takes its base error at 9.5, 10 and 10.5 uA. The loop at ss, 1.71 V, -40 C with
       9.5 uA and N.f = 25.0 (``make loop-ss-cold``).
     - met on the schematic. Through the bias leaf with 9.5 uA, band 15 at 1.25 V reaches
       1098 MHz at ss and 1055 MHz at ss, 1.71 V, -40 C (vco bench, ``signoff sim`` on
       the schematic), and
       the two-run loop locks at N.f = 25.0 in band 15 there (failure note on band 15 at
       ss, 1.71 V, -40 C)
   * - S4
     - Outside lock only the 300 ns counter timeout detects a loss, 8 to 11 periods after
       the first missing edge, while DN pulls the output down.
     - high
     - Latch every reference edge in every state, read and clear it at each divided
       edge, two empty readings set ``ref_lost``.
     - Logic bench (model) loss during loop closure.
     - fixed. Flagged after 1.02 periods stopped high and 2.12 stopped low
   * - S5
     - ``pll_en`` lowered just after ``ref_lost`` finds ``ref_present`` still high and
       moves ``clk_out`` to the dead reference.
     - medium
     - ``ref_miss`` or ``ref_lost`` clears ``ref_present`` at once and restarts its count.
     - Logic bench (model) lowering ``pll_en`` 5 ns after ``ref_lost``.
     - fixed. ``using_pll`` stays 1

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - With the boost into C1 the boosted zero moves to about 0.8 MHz, at the crossover.
       Kvco/f at -15 %, pump at 90 uA, R at -15 % and MIM at -10 % give 28.8 deg at
       400 uA, and 25.7 deg at the far corner with the boost at +10 %.
     - high
     - C1 raised to 200 pF, R and C2 unchanged. Worst boosted margin about 36 deg by the
       loop equations.
     - Model bench ``pm_boost`` with the two-input filter at every corner, with the
       largest boost that the charge sweep reads.
     - fixed in the filter. The boost itself is unclamped (about 580 uA, see M2), and
       ``pm_boost`` misses at ff, listed
   * - C2
     - A latch on the rising reference edge races the divided edge in lock. With a
       150 ps aperture, 6 to 10 % of edges are missed and a false ``ref_lost`` comes
       0.4 us after lock at N.f = 20.53125.
     - high
     - Latch the falling reference edge, at least 7.8 ns from every divided edge in lock.
     - Logic bench in lock for 1 ms at N.f 20.53125 and 24.9 with the setup window
       modelled, and band search at 41 and 65 MHz divided clocks.
     - fixed. The logic bench (model) moves each falling edge inside a 150 ps aperture
       to the far side of the divided edge at random, in every state. No false
       ``ref_lost`` over 2 x 1 ms in lock and 12 searches from 35 to 66 MHz (41 edges
       in the aperture); the 66 MHz searches use the ff table scaled by 1.25, because no
       table reaches 65 MHz with a legal ratio
   * - C3
     - In holdover ``hold_en`` stays high, every slip after the reference returns sets
       ``ref_miss`` and clears ``ref_present``, so at ss it never rises and ``pll_en``
       low is ignored. Built as a level, the clear deadlocks at every corner.
     - high
     - ``hold_en`` falls with ``ref_lost``. The rising edge of ``ref_lost`` clears
       ``ref_present``, which counts only the reference counter.
     - Logic bench at ss with the holdover 1.1 % off, reference back, then ``pll_en``
       low.
     - fixed. Run with the holdover 1.00 % off (not 1.1 %): flag after 2.07 periods,
       return to bypass, shortest output pulse 550 ps
   * - C4
     - The ibias tolerance put inside the corners' 12 % leaves band 15 at 978 MHz at ss
       with 9.5 uA. Two mirror stages in the bias leaf add a copy error no bench sees.
     - high
     - The 12 % belongs to the corners. Band 15 may pass 1200 MHz at typical, and N.f =
       30.0 is refused by the modulus check (C5).
     - VCO bench takes ``vco.fmax_mhz`` at 9.5 uA. The model bench measures the VCO
       table through the bias leaf at every corner. ``make bias-mismatch`` runs the leaf
       with its real loads over 30 mismatch samples at tt (``doc/bias_mismatch.txt``).
     - closed for the VCO. The VCO copy is 1.89 % sigma, so band 15 at ss would read
       1016 MHz at 3 sigma low. The pump copy (1.93 % sigma) adds to the pump's base
       error in the loop, which the pump rework must allow for
   * - C5
     - Above n_int = 27 the MASH sum passes 31 and the 5-bit modulus wraps, so the chain
       divides by 16 or 17 and the sequencer waits with neither ``locked`` nor
       ``cal_fail``.
     - medium
     - ``cal_fail`` when n_int is below 19 or above 27, and a saturating adder.
     - The control check in ``make test`` sets n_int to 28 and 18 (``cal_fail``, stays
       in bypass) and runs n_int 27 with the largest fraction (``mod`` stays in 16 to
       31). The logic bench (model) runs N.f = 30.0 to ``cal_fail`` in bypass.
     - fixed in the logic
   * - C6
     - During band search the divided clock runs from 28 to 52 MHz. At 52 MHz an
       expected interval of four divided cycles is shorter than 100 ns and
       ``ref_present`` drops with a good reference. At 28 MHz a loss is flagged 3.3
       periods after the first missing edge.
     - low
     - Expected interval of eight divided cycles before lock. During search one empty
       divided period sets the flag while the divided clock is measured slow (see
       Changes to the plan, "Loss of reference during band search", and D1 to D4).
     - Logic bench band search with the ff table, and a reference stop during search at
       ss with its latency measured. Control check: stops at spread phases at
       31.7 MHz and 0 to 400 ns after ``pll_en``.
     - fixed in part, listed. The logic bench reads 0.26 periods stopped high and 1.05
       stopped low at ss band 8. By arithmetic three cases still pass three periods,
       all with the pump off and ``clk_out`` on the reference

Review of the search-time flag
------------------------------

The change "Loss of reference during band search" (see Changes to the plan) was reviewed
by reading and arithmetic against the specification and the plan, as the earlier
changes were. No simulation was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - A ripple counter read mid-ripple can show an earlier count (3 to 4 passes 2), so a
       live read equals the sample one period back and sets ``ref_lost`` with the
       reference running, about 0.8 % of divided edges at a 0.4 ns stage delay.
     - high
     - Gray-coded counter on the falling reference edge, so a skewed read gives the old
       or the new count. The logic already used one, and the plan text now says so.
     - Control check at 22.3, 31.7, 52.1 and 68.3 MHz, 10 000 edges each, stage delays
       of d, 2d and 3d with d = 0.4 and 1 ns.
     - closed. No ``ref_lost`` and no change of more than one bit
   * - D2
     - Six or fewer divided periods over 8 reference periods leaves 30 to 34 MHz in the
       two-period window. At ss, N.f = 25.0, band 8 (30.9 to 32.3 ns) is never marked
       slow and a loss stopped low is flagged 3.2 to 3.4 periods late.
     - medium
     - Rate measured over 16 reference periods, slow at 14 or fewer divided periods,
       kept as a bound on VCO cycles.
     - Control check at 31.7 MHz in the first search step, reference stopped low at 25
       phases.
     - closed. Worst 2.00 periods (3.22 with the earlier rule)
   * - D3
     - The search starts with a modulus change that restarts the measurement, so a loss
       in the first 400 ns is flagged 3.2 to 3.4 periods late at ss.
     - medium
     - The bound survives a new modulus, a lower band and a move from the middle to the
       bottom preset. The search waits for a valid measurement, and the check runs in
       bypass once ``pll_en`` is seen.
     - Control check with the reference stopped 0 to 400 ns after ``pll_en``, ratio
       20 to 25.
     - closed. Worst 2.48 periods (3.26 before). Three cases stay over three periods by
       arithmetic and are listed under C6
   * - D4
     - With the counter and samples at their reset values and ``pll_en`` high at
       release, the first divided edge at ff in bypass can read an unchanged count and
       set ``ref_lost`` at power-up.
     - low
     - The comparison is armed two divided edges after reset release.
     - Icarus reset test with 25 releases and ``pll_en`` high (``reset_false_lost``), and
       the same in the control check.
     - closed. No false flag (6 of 25 with the counter reset with the samples and no
       arming)

Review of the first loop
------------------------

The landed loop was read as a design review, with one clean-clone CI run and the loop's
arithmetic recomputed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The lock decision compares two halves of 40 cycles against 1 ns, so a loop still
       pulling in (run C ending at 1.33 ns with ``vint`` rising 18 mV/us) reads locked.
     - high
     - Locked means settled: errors within 4 ns over 120 cycles, half means within
       80 ps, ``vint`` within 1 mV/us, mean error within 1 ns of the expected offset.
       The logic bench and the model bench judge a cold start by the same kind of test
       at the 40 us bound.
     - Unit tests in ``make test``: a 1.33 ns tail with a 1 us time constant and run B's
       fall from 3.2 to 1.9 ns read not locked, MASH scatter reads locked. Loop bench
       settling run at every corner.
     - fixed. The settling run runs at every corner in the loop bench and stops once two
       checks in a row read settled. It read locked at tt, ss and ff (``signoff sim``,
       schematic), with 49, 20 and 9 ps of drift
   * - L2
     - The transistor loop never boosts (2 ns start) and its band and preset were
       written for tt, so at ss band 10 can't reach 996 MHz.
     - high
     - Band, ratio and start from the bench's own scan of the transistor VCO through the
       bias leaf at the loop deck's tolerances, at each corner. The settling run starts
       about 6 % low.
     - Loop bench at every corner. Step and tolerance against a 5 ps, 1e-4 run.
     - fixed in the bench. The settling run at tt boosts (longest pulse 15.4 ns, 8
       pulses over 10 ns). The ring runs 0.57 to 0.69 % slow at the loop deck's 50 ps
       step, over the 0.3 % aimed at, listed
   * - L3
     - Rows with samples run at typical alone, so nothing holds the pump at ss or ff.
     - high
     - The limits hold the four pump rows at every corner on nominal devices.
     - Pump bench at tt, ss and ff, and at the crossings.
     - met at tt, ss and ff with ``pdvc_pump``, on the schematic and on the extracted
       cell. At ss, 1.71 V, -40 C with high passives the 10 ns current reads 386.1 uA and
       the mismatch 6.11 % (``make crossings``, schematic), listed
   * - L4
     - Idle switch nodes parked away from ``vctrl`` give a static offset near 1 ns.
     - medium
     - Hold the idle nodes at ``vctrl`` with a buffer (pump rework).
     - Model bench charge sweep at 0.45, 0.85 and 1.25 V at every corner.
     - open, listed. With the buffer in ``pdvc_pump`` the sweep reads -0.93, -0.92 and
       -1.06 ns at tt, ss and ff on the extracted cell, each at the low end of the window
       (0.45 V), and within 0.3 ns at 0.85 and 1.25 V
   * - L5
     - The PDVC steers a fixed tail, copied four times for DN and five for UP.
     - medium
     - A voltage-controlled-resistor bias, equal for UP and DN (PDVC rework).
     - Pump rows at every corner, the charge sweep and the model's ``pm_boost``.
     - built. The ramp drives a voltage-controlled leg whose current one tail clamps for
       both signs. The four pump rows hold at every corner, but ``pm_boost`` reads 26.3
       deg at ff on the extracted cell (29.3 on the schematic), listed
   * - L6
     - The mmd bench checks 7 ratios, C2 is 3.54 pF at the low MIM corner, the VCO is
       started by ``.ic``, and ``used_pll_ok`` has no row.
     - low
     - All 16 ratios, C2 resized, a start-up run from the operating point, a row for
       ``used_pll_ok``.
     - mmd bench (``mmd_ratio``), a short AC run of the filter, VCO bench
       (``vco_startup``), mux bench (``mux_used_pll``).
     - fixed. C2 reads 4.06 pF at ff. The VCO starts without ``.ic`` in 5.5 ns at ss and
       4.6 ns at ff
   * - L7
     - The whole transistor loop took 3039 s of CPU at tt on another machine, and the ff
       run hit the bench's limit.
     - high
     - The two-run form serves in CI, each figure naming its run. The whole run is a
       make target.
     - Every bench prints its CPU seconds and time points, and CI prints the totals.
     - fixed in form. CI's CPU is still over 100 core-minutes, listed

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - A voltage-controlled-resistor leg whose knee follows its threshold moves the knee
       threefold over the corners.
     - high
     - Reset the ramp to a replica's gate voltage, knee near 4.8 ns.
     - Pump bench at 3.4, 4, 10 and 20 ns at every corner and the crossings.
     - built, knee late. The 4 ns row holds at every corner and crossing (at most
       109.8 uA on the schematic), but the knee reads 5.9 to 7.2 ns in the charge sweep
       over the corners on the extracted cell (5.0 to 6.8 on the schematic), listed
   * - M2
     - The boost must lie between about 300 and 450 uA, and an unclamped leg reaches
       740 uA at the low-MIM corner.
     - high
     - Clamp the boost near 350 uA with a tail mirrored from ``ibias``.
     - Model bench ``pm_boost`` with the largest boost read at any pulse width.
     - built. The boost is clamped by a cascoded tail from ``ipdvc`` at 398.9, 393.9 and
       412.0 uA at tt, ss and ff on the extracted cell. ``pm_boost`` reads 26.3 deg at ff,
       and a lower clamp takes the worst tt sample of the 10 ns row under 400 uA, listed
   * - M3
     - Between the UP and DN edges of a comparison the buffer alone carries 100 uA, so
       the lagging side switches in far from ``vctrl`` and the gains differ.
     - medium
     - A 4.5 pF reservoir and a one-stage OTA of 1 mS or more.
     - Charge sweep slopes for each sign, ±0.2 to ±3 ns, at three control voltages and
       every corner.
     - built, gains within 2 % at tt and ss. The OTA with 200 uA tails and a 5.4 pF
       reservoir holds the idle nodes. On the extracted cell the UP and DN gains differ
       by at most 1.98 and 1.90 % at tt and ss and 4.59 % at ff (at 1.25 V), listed.
       Before the UP and DN drives were drawn apart they differed by 6.8 % at tt
       (failure note on the pump drives)
   * - M4
     - The two-run form as first written may never boost, drifts over ten cycles from a
       5 mV start, and compares unlike MASH words.
     - high
     - Settling run from about 6 % off. Ten-cycle run at an integer ratio from a start
       set by a pump-held run at the loop deck's tolerances. The model to run the same
       starts.
     - Settling run prints its longest pulse and boosted count; the ten-cycle run prints
       its first-cycle frequency error. A 0.5 % offset must fail ``agree``.
     - built, partly met. The model runs from each loop run's start with its divider
       words, and a 0.5 % VCO offset gives 24 to 45 %. ``step_error_pct`` reads 9.4 % at
       tt and 9.0 % at ff, but 26.2 % at ss, where the model settles in 0.83 us against
       0.66 us although the paths agree within 4.5 %, listed. At ff the pump pumped a DN
       pulse before the first comparison (failure note). With that fixed the first-cycle
       errors are 0.095, 0.001 and -0.116 %, so ff stays over the 0.1 % aimed at, listed
   * - M5
     - The benches' CPU came to 108 to 149 core-minutes before the new benches.
     - high
     - One transient a mismatch sample, no separate closure run, runs bounded by counts.
     - CI prints each bench's CPU seconds and time points and their totals.
     - open, listed. The pump bench parses its netlist once (half the CPU), the mmd,
       mux and vco benches take a third of theirs, and the settling run stops on a
       count. With the settling run now at every corner, CI stays near 200
       core-minutes

Review of the PDVC and pump in one cell
---------------------------------------

The change "PDVC and pump in one cell" (see Changes to the plan) was reviewed by reading
and arithmetic against the specification and the plan, after the cell had been built on
the schematic. The reviewer saw the plan, not the circuit, so several cases assume a
sizing the circuit does not have. The status says what the circuit does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - If ``en`` turned off only the base pump, a DN pulse held after a lost reference
       would pull 360 uA from ``vint`` and move the output 2 % within 60 ns.
     - high
     - ``en`` must also stop the boost.
     - Pump bench, pulses with the pump off: a 22 ns UP and a 22 ns DN pulse with
       ``en`` low, net charge into ``out`` and ``vint`` (``off_charge_fc``).
     - met by design. The steering switches of the leg take the gate signals that
       ``en`` gates, so neither reference is fed. The bench reads 0.05 fC at tt
       (schematic)
   * - P2
     - With only the step capacitor and the leg gate on the ramp, the step drives the
       ramp about 1 V below ground at ss and ff, the reset switch clamps it, and the
       knee falls to about 2 ns.
     - high
     - A second MIM from the ramp to ground, so the step is at most 0.26 of vdd over
       the ramp's total capacitance.
     - Pump rows at 4 ns at every corner and crossing. The ramp's lowest level during a
       pulse.
     - met where run. The ramp carries C4 (equal to C3) and the leg gate, so the step is
       0.49 V and the ramp fell from 0.54 V to 0.05 V at ff (one run of the drawn bench
       on an early extraction, before the last size change, with the ramp probed). The
       4 ns row holds at tt, ss, ff and the four crossings (at most 109.8 uA)
   * - P3
     - At the late knee (ss, high MIM, ``ibias`` 5 % low) the ramp rises only about
       0.39 V by 10 ns, too little for the leg to reach its tail.
     - medium
     - Tail on the leg's drain side, and a faster rise after the knee if the margin
       stays thin.
     - Pump bench at 10 ns at every corner and crossing, at the window ends and at
       9.5 uA of bias.
     - open. The tail sits on the leg's source through its cascode. The 10 ns row is
       met at tt, ss and ff and at three crossings, but reads 386.1 uA at ss, 1.71 V,
       -40 C with high passives and 9.5 uA of bias (``make crossings``, schematic), listed
   * - P4
     - The knee spreads from 3.8 to 6.0 ns with vdd, MIM and ``ibias`` alone, so the
       4 ns row depends on the leg current at the knee, which the plan does not state.
     - medium
     - State the knee as a leg current of at most 2.5 uA and keep the earliest knee at
       4 ns or later.
     - Pump bench at 3.4 and 4 ns and its knee spread at every corner and crossing.
     - met for the 4 ns row. The replica sets the leg at about 1 uA at the reset level.
       The knee (50 fC of boost charge) lies between 5.6 and 7.2 ns over the corners
       and crossings, later than the 4.8 ns planned, which thins the 10 ns margin (P3)
   * - P5
     - One sign of the boost passes one more mirror than the other, so its stored
       current is lost at the end of a pulse, 3 to 6 % of the charge of a 7 ns pulse.
     - medium
     - The same chain for both signs, or steering at the leg alone.
     - Pump bench UP and DN currents (``pump_match_corner``) and the charge sweep's UP
       and DN gains.
     - open. The DN boost passes a pMOS copy and an nMOS diode that the UP boost does
       not. The match row is met at tt, ss and ff, but ``pump_match_corner`` reads 6.11 %
       at ss, 1.71 V, -40 C (``make crossings``, schematic), listed
   * - P6
     - A reset source at 0.25 uA leaves about 76 mV on the ramp 15 ns after a 10 ns
       pulse, so the next knee comes 0.75 ns early.
     - medium
     - Reset from a copy of the replica level that settles within 5 mV in 10 ns.
     - Ramp level before a pulse that follows a long pulse.
     - met where run. The replica runs at 5 uA. At ff the ramp was 0.7 mV above the
       replica level 23 ns after a 12 ns pulse (the same probed run as P2)
   * - P7
     - A bench that reads the 10 ns row as charge over width can never reach 400 uA.
     - low
     - Read the current at an instant inside a longer pulse.
     - Pump bench.
     - met. The bench averages the current over 1 ns around 4 and 10 ns inside a 21 ns
       lead
   * - P8
     - The boost's idle nodes are held at ``vctrl`` but switch onto ``vint``, which
       differs by up to 0.25 V in acquisition, so about 25 fC is shared at each
       boosted pulse.
     - low
     - Hold them at ``vint``, or carry the error in the model.
     - Charge sweep with ``vctrl`` and ``vint`` apart.
     - open. The sweep holds both nodes at one level, so this charge is not in the
       model's pump table, listed
   * - P9
     - A buffer that cannot carry the idle side's 100 uA lets the idle node droop by up
       to 185 mV on a 20 ns pulse at a window end.
     - low
     - At least 120 uA either way from the buffer.
     - Pump bench leads of 21 ns at 0.45 and 1.25 V at every corner and crossing.
     - met in part. The buffer's tails are 200 uA each, since near a window end one
       half works alone (failure note on the buffer range). The idle node itself is
       not probed

Review of the drawn pump in the loop
------------------------------------

The design with the drawn ``pdvc_pump`` in every bench was read as a design review: the
netlists, the charge sweep's tables, the settling waveform at tt and a clean-clone CI run,
with the open rows worked through the project's own loop and spur code. Its findings carry
their own ids, D1 to D6, apart from those of the review of the search-time flag above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The clamped boost of 394 to 412 uA on a charge gain of 70 to 75 uA raises the
       integral gain 5.3 to 5.9 times, so the boosted zero sits on the crossover:
       ``pm_boost`` 26.3 deg at ff, ``bw_base`` 0.671 MHz at tt.
     - high
     - A share of about 8 % of the boost into ``vctrl`` and R 1.3 times larger.
     - Model bench at every corner (``pm_base``, ``pm_boost``, ``bw_base``,
       ``bw_boost``, ``jitter``), the pump rows, the boosted pulses of the settling run.
     - fixed. A share unit of 8.7 % on each boost mirror feeds the base pump's switch node, and
       R is 8.2 kOhm. ``pm_boost`` reads 46.5, 47.8 and 43.5 deg and ``pm_base`` 67.9, 66.8
       and 68.8 deg at tt, ss and ff, ``bw_base`` 0.844 MHz at tt (0.760 and 0.771 at ss and
       ff), ``bw_boost`` at most 1.26 MHz and the jitter estimate 29.2, 26.6 and 25.4 ps
       (model bench on the extraction, clean-clone CI run). The pump rows hold at every
       corner. The settling runs boosted on 6, 8 and 1 comparisons with pulses up to 20.9, 17.2 and 10.1 ns and read settled from 0.33, 1.33 and 1.35 us after closure (loop bench, clean-clone CI run). The share's first form, with switches of its own, bent the
       charge per comparison (failure note). The base charge's shortfall is open in part,
       listed
   * - D2
     - The spur follows the charge per comparison within 0.5 ns of zero error, which
       departs from a straight line by 3.5 to 5.8 fC on the extraction.
     - high
     - Find the bend's source one suspect at a time and remove it in circuit and layout,
       without moving the knee or the PFD's timers into the locked pulses.
     - The charge sweep with points at 0.1 and 0.3 ns prints its departure at each
       control voltage; the same sweep at a tighter tolerance; ``spur`` at every corner.
     - built in part, listed. The sweep has points at 0.1 and 0.3 ns and reads a departure
       of 2.68, 2.41 and 3.65 fC at tt, ss and ff, and ``spur`` reads -27.2, -29.8 and
       -24.2 dBc. The bend's source, found on the extracted cell at ff by 42 single-level
       sweeps with one suspect removed at a time, is the extracted wiring on the eight
       switch-drive nets with the short reset pulse at the pump: the UP switch node does not
       settle inside the aligned pulse. Without that wiring the departure is 1.04 fC, as on
       the schematic. The boost and steering switches move it by 0.2 to 0.6 fC. At 0.85 V a
       tighter tolerance moves no charge near zero error by more than 0.165, 0.191 and
       0.485 fC at tt, ss and ff (``make sweep-spread``). The
       leg's steering switches, the only ones driven from the far half of the cell, were
       given drivers of their own beside them: the departure fell to 1.76, 2.27 and 2.54 fC
       and the spur to -31.8, -29.3 and -29.3 dBc in a clean-clone CI run that also had
       one-shot PFD timers, but a mismatch sample at tt read 110.007 uA at 4 ns, over
       ``pump_knee``, so the cell is back to its earlier form (failure note on the steering
       drivers)
   * - D3
     - The one held DN pulse after a missing edge puts about 0.6 pC on C2, a step near
       3 % that relaxes through R C2 and is still there at the flag. A larger R makes it
       worse.
     - medium
     - A switch that joins ``vctrl`` and ``vint`` while ``ref_miss`` is set.
     - Model bench ``lor_hold`` and the excursion at the worst of nine fractions about
       the chosen one, at every corner; the pump bench's missing-edge run at 125 C.
     - fixed. The join switch is in the filter and the model. ``lor_hold`` reads 0.0002,
       0.0001 and 0.0003 % and the excursion before the flag 1.79, 1.65 and 1.86 % at tt,
       ss and ff, each the worst of nine fractions about the chosen one (model bench, clean-
       clone CI run). The pump bench's missing-edge run at ss (125 C) reads one held pulse
       and no more with the join in place (clean-clone CI run, extracted pump)
   * - D4
     - At ff, N.f 20 and 0.45 V a locked DN pulse reaches about 3.95 ns against the
       ``wide`` delay and the missing-edge timer.
     - medium
     - Remove the static offset at the low end of the window, or move the timers.
     - The model's locked run at both ends of the window at every corner counts ``wide``
       and ``ref_miss`` over 10,000 comparisons and prints the longest locked pulse
       against the PFD's timers measured at the corner.
     - test built, fails, listed. The PFD's ``wide`` fires at a lead of 3.75, 5.24 and
       2.75 ns and its latch at 4.75, 6.74 and 3.25 ns at tt, ss and ff, against locked
       leads up to 3.33, 3.22 and 3.44 ns. At ff ``wide`` rose 192 times and ``ref_miss``
       15 times in 10,000 comparisons, and at tt the margin is 0.41 ns (clean-clone CI run). One-shot timers cleared every locked run with at least
       1.53 ns of margin, but the loop at ff then missed a divided edge once locked, so they
       were taken back (failure note on the one-shot timers). A rerun of that deck with the
       PFD's nodes saved traced the lost edges to the settling run's 250 ps step, which can
       cross the stand-in's divided edge in one step, not to the PFD, and with the current pump
       and those timers the settling run at ff read locked and lost none of 296 edges.
       The timers wait for the settling run's step to be mended (pending, loop-settling-step).
       Neither the offset nor the timers is mended
   * - D5
     - ``agree`` at ss turns on one comparison near the 4 ns settle bound.
     - medium
     - After D1, the charge that the boost's idle nodes share into ``vint`` in the
       model's pump table.
     - Loop bench at ss, ``agree``.
     - open, listed. ``agree`` reads 15.2, 3.7 and 22.1 % at tt, ss and ff (clean-clone CI run): met at ss now, missed at ff, where the model settles in 1.05 us against 1.35 us on transistors while the paths agree within 4.8 %. The model's pump table still holds both filter nodes at one level
   * - D6
     - The trial cell is signed off as a cell of the IP, ``power`` is read at 880 MHz,
       and the README's lock plot is a run that never settled.
     - low
     - Take out the trial cell, read the power at 1 GHz, plot this version's runs.
     - ``signoff run signoff/pdvc_pump.toml`` lists one cell; loop bench ``power``.
     - fixed. ``signoff run signoff/pdvc_pump.toml`` lists one cell (SIGNOFF PASS), and
       the README's lock plot is the settling run and ten cycles at tt of the clean-clone CI
       run. At tt the ten cycles run at N 25 on band 11, the band nearest 1 GHz at the
       middle tap, while the settling run keeps its band, and ``power`` reads 5.77 mW at
       1 GHz (5.03 mW analog and 0.74 mW logic, loop bench, clean-clone CI run)

Review of the PFD timer change
------------------------------

A change of the PFD's timers to one-shots on pMOS gate capacitors was reviewed by reading
the specification, the plan, the change and the PFD's schematic, and by arithmetic. Nothing
was simulated in the review. Its findings carry the ids T1 to T7. The change itself was then
taken back, because the loop at ff missed a divided edge with it (failure note on the
one-shot timers), so the findings that concern its timers are void. T1 and T2 do not depend
on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The latch sets only while ``hold_en`` is high. A reference that stops during the
       lock count or a reacquisition leaves DN on, boosted, until ``ref_lost`` two periods
       later, with ``vctrl`` near the bottom of the window and ``vint`` about 80 mV off.
       After the flag C2 relaxes onto C1 through R, about 6 % within 100 ns, against 2 %.
       The gap is older than the timer change.
     - high
     - Hold UP and DN low and close the join at the first empty reading of the
       reference latch, in every state.
     - Model and logic benches with the reference stopped high and low during the lock
       count and during a reacquisition, drift over 10 us after the flag.
     - open, listed. The model's holdover case stops the reference in lock alone
   * - T2
     - The plan's loss-of-reference example samples ``ref_miss`` at divided edges, while
       its control-logic section reads a latch of falling reference edges.
     - medium
     - Take ``ref_lost`` from the falling-edge latch alone.
     - Logic bench, reference stopped high and low in every state.
     - met in the logic. ``waspclk_ctrl`` takes ``ref_lost`` from the falling-edge
       latch and leaves ``ref_miss`` unused (it gates the pump and the join in the PFD
       and filter). The plan's example is the shared plan's text, not edited here
   * - T3
     - The held pulse after a missing edge (6.7 to 9.3 ns) now passes the knee at every
       corner, so the boost adds to the held charge. By arithmetic the excursion before
       the flag reaches 2.7 to 4.9 %, largest at ss.
     - medium
     - Report the excursion at every corner; hold the boost off while ``hold_en`` is
       high.
     - Model bench ``lor_excursion_pct`` at tt, ss and ff.
     - void, the change is taken back. The held pulse is again the earlier timer's
   * - T4
     - The timers' evidence was one model bench run at ff that reached signoff's
       time-out in its phase-noise part, the pump bench at ss alone and one sign of
       lead.
     - medium
     - Run the model bench to its end and the pump bench with samples at every corner;
       measure both signs.
     - Clean-clone CI run (model bench at tt, ss and ff with the PFD-alone timer run on
       both signs; pump bench at tt, ss and ff and ten samples at tt).
     - void, the change is taken back
   * - T5
     - The timers are measured at tt, ss and ff and two supply and temperature corners at
       tt, but not at the crossings of transistor and passive corners, where by estimate
       ``wide`` can fire at a lead near 4.0 ns.
     - medium
     - Run the PFD timers, loaded by the pump, at the crossings.
     - ``make crossings``.
     - void, the change is taken back
   * - T6
     - As pulse widths, ``wide`` fires near 6.9 ns at tt and 8.1 ns at ss, past the knee,
       so boosted comparisons count as clean in the lock count. No false lock was found,
       because the 64-cycle count still needs the loop to settle.
     - low
     - Derive ``wide`` from the PDVC's boost, or place its threshold at the knee.
     - Pump bench with a lead at the knee plus 0.5 ns at each corner.
     - void, the change is taken back
   * - T7
     - The plan's pfd row, its paragraph on ``wide`` and its loss-of-reference example
       still give 5 ns, 6 ns, one 6 ns pulse and a 24 ns relaxation.
     - low
     - Rewrite those lines.
     - None, a document change.
     - void, the change is taken back and the plan's figures stand

Faults found after the reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 25 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A1
     - The kit latch on ``clkmux``'s PLL side took 614 to 711 ps at ss from its layout, so
       the first PLL pulse fell to 348 ps.
     - high
     - A latch of two transistor stages.
     - Mux bench, ``mux_pulse_cold``.
     - fixed, 417.8 ps least
