waspclk pump bench: pfd, pdvc_pump and loop filter

.param tr=80p th=10.8n
.param lead=21n swap=13.5n rest=20n lead1=13n
.param first_level=0.45 second_level=0.85 third_level=1.25

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ipump vdd ibias_pump 10u
ipdvc vdd ibias_pdvc 10u

* LEAD SCHEDULE
* A DN lead and an UP lead at each level in turn, each 21 ns long, at 0.45, 0.85 and 1.25 V. The bias
* runs stop after the first two levels, with the second moved to 1.25 V. An UP lead starts 13.5 ns
* after a DN lead, because the clock that lagged must stay low before it leads. A DN lead waits 20 ns
* after a long pulse, so that the PDVC's replica and bias lines are back before the next lead.
.param down1=lead1 up1={down1+lead+swap} down2={up1+lead+rest} up2={down2+lead+swap}
.param down3={up2+lead+rest} up3={down3+lead+swap}
.param step1={up1+lead+0.5n} step2={up2+lead+0.5n}
.csparam rail={vdd} tr={tr} step1={step1} first_level={first_level} third_level={third_level}
.csparam sampled={mc_mm_switch}

* CLOCKS
* Each source is the inverse of its clock, since a kit inverter drives the PFD. Each clock stays high for
* 10.8 ns, so the delayed clocks of the PFD still rise at the slow corner. Both clocks rise together at
* 0.2 ns to clear the power-up state. The missing-edge sources in series stay at 0 V, with no corner that
* would cut a step, until the control block gives them their edges and silences the pulse sources.
vref_pulses ref_a 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+tr} 0 {0.2n+th} 0 {0.2n+th+tr} {vdd}
+ {down1+lead} {vdd} {down1+lead+tr} 0 {down1+lead+th} 0 {down1+lead+th+tr} {vdd}
+ {up1} {vdd} {up1+tr} 0 {up1+th} 0 {up1+th+tr} {vdd}
+ {down2+lead} {vdd} {down2+lead+tr} 0 {down2+lead+th} 0 {down2+lead+th+tr} {vdd}
+ {up2} {vdd} {up2+tr} 0 {up2+th} 0 {up2+th+tr} {vdd}
+ {down3+lead} {vdd} {down3+lead+tr} 0 {down3+lead+th} 0 {down3+lead+th+tr} {vdd}
+ {up3} {vdd} {up3+tr} 0 {up3+th} 0 {up3+th+tr} {vdd})
vdiv_pulses div_a 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+tr} 0 {0.2n+th} 0 {0.2n+th+tr} {vdd}
+ {down1} {vdd} {down1+tr} 0 {down1+th} 0 {down1+th+tr} {vdd}
+ {up1+lead} {vdd} {up1+lead+tr} 0 {up1+lead+th} 0 {up1+lead+th+tr} {vdd}
+ {down2} {vdd} {down2+tr} 0 {down2+th} 0 {down2+th+tr} {vdd}
+ {up2+lead} {vdd} {up2+lead+tr} 0 {up2+lead+th} 0 {up2+lead+th+tr} {vdd}
+ {down3} {vdd} {down3+tr} 0 {down3+th} 0 {down3+th+tr} {vdd}
+ {up3+lead} {vdd} {up3+lead+tr} 0 {up3+lead+th} 0 {up3+lead+th+tr} {vdd})
vref_missing ref_src ref_a pwl(0 0 1n 0)
vdiv_missing div_src div_a pulse(0 0 1 {tr} {tr} 12.42n 25n)
xref_drive ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xdiv_drive div_src vss vss vdd vdd div sky130_fd_sc_hd__inv_2

* CONTROLS
ven en_n 0 0
vhold_en hold_n 0 {vdd}
xen_drive en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xhold_drive hold_n vss vss vdd vdd hold_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
.include build/xschem/pfd.spice
xpfd ref div hold_en up up_b dn dn_b wide ref_miss vdd vss pfd
xdut up up_b dn dn_b en ibias_pump ibias_pdvc pump_out pump_vint vdd vss pdvc_pump
vmeter_out pump_out vctrl 0
vmeter_vint pump_vint vint 0
xlpf vctrl vint vss vss ref_miss vdd vss lpf

* WIRE LOADS
* 2 fF plus 0.15 fF/um: 200 um for the clocks, 100 um for the pulses and the filter nets.
cref ref 0 32f
cdiv div 0 32f
cup up 0 17f
cup_b up_b 0 17f
cdn dn 0 17f
cdn_b dn_b 0 17f
cout pump_out 0 17f
cvint pump_vint 0 17f

* WINDOW HOLD
* The hold steps in 2 ns after each UP lead. The hold resistors are 1 Ohm for the pulse runs and 1 MOhm for
* the missing-edge case, which only sets the starting point there (129 us against a 6 ns pulse).
vhold hold 0 pwl(0 {first_level} {step1} {first_level} {step1+2n} {second_level}
+ {step2} {second_level} {step2+2n} {third_level})
vmeter_ctrl hold hold_ctrl 0
vmeter_int hold hold_int 0
rhold_ctrl hold_ctrl vctrl 1
rhold_int hold_int vint 1

* SOLVER
* reltol is 1e-3 here, not the configuration's 1e-4, and each tran takes steps of 100 ps at most. On the
* extracted pdvc_pump the lead currents then read within 0.18 % of a run at 1e-4 with 20 ps steps at tt
* (nominal devices and sample 1), and within 0.11 % up to 10 ns (0.5 % at 20 ns) at ss, for under a third
* of the Newton iterations. Steps of 150 or 200 ps moved the figures further (failure note on the pump
* bench's step).
.option method=trap reltol=1e-3

.control
set num_threads=1
set bad = 0
set base_err = 0
set i4_max = 0
set i10_min = 1e9
set i3p4_max = 0
set i20_min = 1e9
set i20_max = 0
set knee_min = 1e9
set knee_max = 0
set mismatch = 0
set wide_lead = 1

save v(vdd) v(up) v(dn) v(wide) v(hold) v(vctrl) i(vmeter_out) i(vmeter_vint) i(vmeter_ctrl) i(vmeter_int)

* PULSE CURRENTS OVER THE WINDOW
* The window run holds 10 uA of bias and visits the three levels. The bias is not stepped inside a run,
* because the pump mirror gates (about 8 pF on vbn) settle slowly. After a 5 % step at tt, vbn is still
* 0.8 % of the step away at 300 ns, and a quiet stretch that long costs more time points than a run of
* its own. So 9.5 and 10.5 uA (the tolerance of the SoC generator) each get a shorter run at the window
* ends from their own operating point. The runs are altered in place with no reset, so the netlist is
* parsed once and rusage sums the time points of every run.
* Each lead is the next pulse longer than 10 ns, and its level is read from the hold. Each current is averaged over 1 ns
* around its instant, because trap integration rings on the held node. The knee is the pulse width at which the
* charge above the 2 ns current reaches 50 fC, the threshold of the model bench's charge sweep.
* Operating points go straight to gmin stepping. On the extracted cell at ff the first Newton
* step of the 9.5 uA run overflows in the kit's poly resistor model, which ngspice reports as an
* error although the run recovers. The ff figures are the same with it to the last digit printed.
option noopiter
foreach bias 10e-6 9.5e-6 10.5e-6
  if $bias eq 10e-6
    set stop = 232n
    set leads_expected = 6
  else
    let step1_end = step1 + 2n
    alter @vhold[pwl] = [ 0 $&first_level $&step1 $&first_level $&step1_end $&third_level ]
    set stop = 150n
    set leads_expected = 4
  end
  alter ipump $bias
  alter ipdvc $bias
  tran 50p $stop 0 100p
  let run_points = length(time)
  echo "* bias $bias: $&run_points time points"
  let half = vecmax(v(vdd))/2
  let dn_base = vector(3)*0 - 1
  let up_base = vector(3)*0 - 1
  let leads = 0
  let first_lead = 1
  foreach sign -1 1
    let i_total = $sign*(i(vmeter_out) + i(vmeter_vint))
    let q_total = integ(i_total)
    if $sign gt 0
      let pulse = v(up)
    else
      let pulse = v(dn)
    end
    let from = 0
    let tries = 0
    let found = 0
    while (found lt $leads_expected / 2) and (tries lt 12)
      let start = -1
      let finish = -1
      meas tran start when pulse=$&half rise=1 td=$&from
      meas tran finish when pulse=$&half fall=1 td=$&start
      let tries = tries + 1
      if (start lt 0) or (finish lt start)
        let bad_now = $bad + 1
        set bad = "$&bad_now"
        let tries = 99
      else
        let from = finish
      end
      let width = finish - start
      if (start gt 0) and (width gt 10n)
        let leads = leads + 1
        let found = found + 1
        let level = -1
        meas tran level find v(hold) at=$&start
        let slot = floor((level - 0.45)/0.4 + 0.5)
        let off_level = abs(level - 0.45 - 0.4*slot)
        if (slot lt 0) or (slot gt 2) or (off_level gt 0.01)
          echo "pump bench: lead at $&start s is off the window levels ($&level V)"
          let bad_now = $bad + 1
          set bad = "$&bad_now"
          let slot = 0
        end
        let level = 0.45 + 0.4*slot
        let from_2ns = start + 1.5n
        let to_2ns = start + 2.5n
        let from_4ns = start + 3.5n
        let to_4ns = start + 4.5n
        let from_10ns = start + 9.5n
        let to_10ns = start + 10.5n
        let from_3p4ns = start + 2.9n
        let to_3p4ns = start + 3.9n
        let from_20ns = start + 19.5n
        let to_20ns = start + 20.5n
        let i_2ns = -1
        let i_3p4ns = -1
        let i_4ns = -1
        let i_10ns = -1
        let i_20ns = -1
        let knee = -1
        meas tran i_2ns avg i_total from=$&from_2ns to=$&to_2ns
        meas tran i_3p4ns avg i_total from=$&from_3p4ns to=$&to_3p4ns
        meas tran i_4ns avg i_total from=$&from_4ns to=$&to_4ns
        meas tran i_10ns avg i_total from=$&from_10ns to=$&to_10ns
        meas tran i_20ns avg i_total from=$&from_20ns to=$&to_20ns
        let q_base = 0
        meas tran q_base find q_total at=$&to_2ns
        let excess = q_total - q_base - i_2ns*(time - to_2ns)
        meas tran knee when excess=50e-15 rise=1 td=$&to_2ns
        let failed = (i_2ns lt 0) + (i_3p4ns lt 0) + (i_4ns lt 0) + (i_10ns lt 0) + (i_20ns lt 0)
        let failed = failed + (knee lt to_2ns) + (knee gt finish)

        * The wide flag is read 9 ns after the lead ends, once the lagging clock's own flop has
        * been clocked again, so the reading is set by this lead alone.
        if $bias eq 10e-6
          let wide_after = -1
          let t_after = finish + 9n
          meas tran wide_after find v(wide) at=$&t_after
          let failed = failed + (wide_after lt -0.5)
          if wide_after lt half
            set wide_lead = 0
          end
          if start lt first_lead
            let first_lead = start
          end
        end
        let bad_now = $bad + failed
        set bad = "$&bad_now"

        let error = 100*abs(i_2ns/100e-6 - 1)
        if error gt $base_err
          set base_err = "$&error"
        end
        let i_4ns_ua = 1e6*i_4ns
        let i_10ns_ua = 1e6*i_10ns
        let i_3p4ns_ua = 1e6*i_3p4ns
        let i_20ns_ua = 1e6*i_20ns
        let knee_ns = 1e9*(knee - start)
        if i_4ns_ua gt $i4_max
          set i4_max = "$&i_4ns_ua"
        end
        if i_10ns_ua lt $i10_min
          set i10_min = "$&i_10ns_ua"
        end
        if i_3p4ns_ua gt $i3p4_max
          set i3p4_max = "$&i_3p4ns_ua"
        end
        if i_20ns_ua lt $i20_min
          set i20_min = "$&i_20ns_ua"
        end
        if i_20ns_ua gt $i20_max
          set i20_max = "$&i_20ns_ua"
        end
        if knee_ns lt $knee_min
          set knee_min = "$&knee_ns"
        end
        if knee_ns gt $knee_max
          set knee_max = "$&knee_ns"
        end
        echo "* bias $bias level $&level sign $sign: $&i_2ns $&i_3p4ns $&i_4ns $&i_10ns $&i_20ns A at 2, 3.4, 4, 10, 20 ns, knee $&knee_ns ns"
        if $sign lt 0
          let dn_base[slot] = i_2ns
        else
          let up_base[slot] = i_2ns
        end
      end
    end
  end

  * EVERY LEAD SEEN, BOTH SIGNS AT EACH LEVEL
  if leads ne $leads_expected
    echo "pump bench: $&leads leads found at bias $bias, $leads_expected expected"
    let bad_now = $bad + 1
    set bad = "$&bad_now"
  end
  let levels_seen = (dn_base[0] gt 0) + (dn_base[1] gt 0) + (dn_base[2] gt 0)
  if levels_seen ne $leads_expected / 2
    echo "pump bench: $&levels_seen levels seen at bias $bias"
    let bad_now = $bad + 1
    set bad = "$&bad_now"
  end
  let j = 0
  while j lt 3
    if (dn_base[j] gt 0) ne (up_base[j] gt 0)
      echo "pump bench: one sign missing at level $&j, bias $bias"
      let bad_now = $bad + 1
      set bad = "$&bad_now"
    end
    if ($bias eq 10e-6) and (dn_base[j] gt 0) and (up_base[j] gt 0)
      let gap = 200*abs(dn_base[j] - up_base[j])/(dn_base[j] + up_base[j])
      if gap gt $mismatch
        set mismatch = "$&gap"
      end
    end
    let j = j + 1
  end

  * WIDE FLAG CLEAR BEFORE THE FIRST LEAD
  if $bias eq 10e-6
    let wide_before = -1
    let t_before = first_lead - 1n
    meas tran wide_before find v(wide) at=$&t_before
    if wide_before lt -0.5
      let bad_now = $bad + 1
      set bad = "$&bad_now"
    end
    if wide_before gt half
      set wide_lead = 0
    end
  end
end
let supply = vecmax(v(vdd))
set supply = "$&supply"

* NOMINAL DEVICES ALONE
* No row with samples reads the missing-edge, pump-off and leakage parts, so a mismatch sample (the kit's
* MC_MM_SWITCH at 1) skips them.
if sampled eq 0

  * MISSING REFERENCE EDGE
  * The reference gives edges at 1 and 30 ns (a 2 ns UP and a 2 ns DN pulse) and stops low.
  * The div edge at 53 ns then starts the one DN pulse that the latch must end.
  * wide is read from 15 ns on, once the delayed clocks have cleared its power-up state at the slow corner.

  * Pulse sources off, div at 40 MHz from 3 ns
  alter @vref_pulses[pwl] = [ 0 0 1 0 ]
  alter @vdiv_pulses[pwl] = [ 0 0 1 0 ]
  let rise1 = 1n + tr
  let fall1 = 13.5n + tr
  let rise2 = 30n + tr
  let fall2 = 42.5n + tr
  alter @vref_missing[pwl] = [ 0 $&rail 1n $&rail $&rise1 0 13.5n 0 $&fall1 $&rail 30n $&rail $&rise2 0 42.5n 0 $&fall2 $&rail ]
  alter @vdiv_missing[pulse] = [ $&rail 0 3n $&tr $&tr 12.42n 25n ]

  * Latch enabled, filter released at 0.85 V
  alter vhold_en 0
  alter @vhold[pwl] = [ 0 0.85 1 0.85 ]
  alter ipump 10e-6
  alter ipdvc 10e-6
  alter rhold_ctrl 1e6
  alter rhold_int 1e6

  tran 50p 135n 0 100p
  let run_points = length(time)
  echo "* missing edge: $&run_points time points"
  let half = vecmax(v(vdd))/2
  let miss_rise = -1
  let miss_fall = -1
  meas tran miss_rise when v(dn)=$&half rise=1 td=50n
  meas tran miss_fall when v(dn)=$&half fall=1 td=50n
  let failed = (miss_rise lt 0) + (miss_fall lt miss_rise)
  let bad_now = $bad + failed
  set bad = "$&bad_now"
  let miss_ns = (miss_fall - miss_rise)*1e9
  set miss_ns = "$&miss_ns"
  let seen_up = v(up) gt half
  let seen_dn = v(dn) gt half
  let count = length(seen_up)
  let late = time[1,count-1] gt (miss_fall + 0.5n)
  let rises = (seen_up[1,count-1] gt seen_up[0,count-2]) + (seen_dn[1,count-1] gt seen_dn[0,count-2])
  let extra = mean(rises*late)*(count - 1)
  set extra = "$&extra"
  let quiet = (time[1,count-1] gt 15n) and (time[1,count-1] lt 55n)
  let wide_now = v(wide)
  let wide_seen = vecmax(wide_now[1,count-1]*quiet)
  let wide_lock = wide_seen lt half
  set wide_lock = "$&wide_lock"
  let vctrl_now = v(vctrl)
  let vctrl_end = vctrl_now[count-1]
  echo "* vctrl $&vctrl_end V at the end of the missing-edge case"

  * PULSES WITH THE PUMP OFF
  * Both clocks rise at 0.2 ns to clear the PFD, then a 22 ns UP pulse and a 22 ns DN pulse follow with en
  * low, long enough for the PDVC ramp to pass its knee and reach the clamp. Nothing may reach out or vint.
  alter ven $supply
  alter vhold_en $supply
  alter rhold_ctrl 1
  alter rhold_int 1
  let clear_rise = 0.2n + tr
  let clear_fall = 11n + tr
  let rise1 = 18.2n + tr
  let fall1 = 29n + tr
  let rise2 = 102.2n + tr
  let fall2 = 113n + tr
  alter @vref_missing[pwl] = [ 0 $&rail 0.2n $&rail $&clear_rise 0 11n 0 $&clear_fall $&rail 18.2n $&rail $&rise1 0 29n 0 $&fall1 $&rail 102.2n $&rail $&rise2 0 113n 0 $&fall2 $&rail ]
  alter @vdiv_missing[pulse] = [ $&rail 0 0.2n $&tr $&tr 10.8n 40n ]
  tran 50p 110n 0 100p
  let run_points = length(time)
  echo "* pump off: $&run_points time points"
  let half = vecmax(v(vdd))/2
  let off_up = -1
  let off_dn = -1
  let off_q = 0
  meas tran off_up trig v(up) val=$&half rise=1 td=15n targ v(up) val=$&half fall=1 td=15n
  meas tran off_dn trig v(dn) val=$&half rise=1 td=60n targ v(dn) val=$&half fall=1 td=60n
  let i_off = i(vmeter_out) + i(vmeter_vint)
  meas tran off_q integ i_off from=15n to=110n
  let failed = (off_up lt 20n) + (off_dn lt 20n)
  let bad_now = $bad + failed
  set bad = "$&bad_now"
  let off_fc = abs(off_q)*1e15
  set off_fc = "$&off_fc"
  let up_ns = off_up*1e9
  let dn_ns = off_dn*1e9
  echo "* pump off: UP $&up_ns ns and DN $&dn_ns ns pulses, $&off_fc fC net"

  * TRISTATE LEAKAGE
  * Both filter nodes are held over the window with the pump off, first at the corner, then at 125 C.
  * The sweeps go back to reltol 1e-4, because the leakage of about 11 pA at tt moved by 0.7 % at 1e-3.
  option reltol=1e-4
  alter ven $supply
  dc vhold 0.45 1.25 0.4
  let leak_corner = 1e9*vecmax(abs(i(vmeter_ctrl)) + abs(i(vmeter_int)))
  set leak_corner = "$&leak_corner"
  option temp=125
  dc vhold 0.45 1.25 0.4
  let leak_hot = 1e9*vecmax(abs(i(vmeter_ctrl)) + abs(i(vmeter_int)))
end

* FIGURES
let knee_spread = $knee_max - $knee_min
if $bad eq 0
  echo "base_err_pct = $base_err"
  echo "i_4ns_ua = $i4_max"
  echo "i_10ns_ua = $i10_min"
  echo "i_3p4ns_ua = $i3p4_max"
  echo "knee_min_ns = $knee_min"
  echo "knee_max_ns = $knee_max"
  echo "knee_spread_ns = $&knee_spread"
  echo "mismatch_pct = $mismatch"
  echo "i_20ns_min_ua = $i20_min"
  echo "i_20ns_max_ua = $i20_max"
  if sampled eq 0
    echo "leak_na = $&leak_hot"
    echo "leak_corner_na = $leak_corner"
    echo "miss_pulse_ns = $miss_ns"
    echo "miss_extra = $extra"
    echo "off_charge_fc = $off_fc"
    echo "wide_lead = $wide_lead"
    echo "wide_lock = $wide_lock"
  end
else
  echo "Error: $bad measurements of the pump bench failed"
end
rusage all
.endc

.end
