mmd bench: ratio check at 1 GHz and ratio 16 at 1.6 GHz

.include $ROOT/spice/mmd.spice

.param fclk=1e9
.param counting=1

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* INPUT CLOCK
* A sine into the driver gives the divider real edges without the four breakpoints a cycle
* that a pulse source sets.
vclk clk_src 0 sin({vdd/2} {vdd/2} {fclk})
xdrive clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkinv_4
vss vss 0 0
cclk clk vss 6f

* DIVIDER
xdut clk mod4 mod3 mod2 mod1 mod0 div vdut vss mmd
xtie vss vss vdd vdd mod4 tie_low sky130_fd_sc_hd__conb_1

* DIVIDED CLOCK LOAD
* creg stands for the clock pins of the four register flip-flops (1.79 fF each in the kit's Liberty).
cdiv div vss 10f
creg div vss 7.2f
xclkbuf div vss vss vdd vdd div_tree sky130_fd_sc_hd__clkbuf_2

* MODULUS REGISTER
* Stands in for the MASH output register, which loads mod right after each divided rising edge.
* The register adds 7 to itself each divided period, so any 16 periods in a row set every ratio
* from 16 to 31 once, and steps of +7 and -9 mix long and short periods. The register and its
* adder are XSPICE gates behind kit inverters, because built of kit cells they doubled the matrix.
asense [div count] [div_d count_d] sense
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
areg0 next0 div_d null null q0 q0_b flop
areg1 next1 div_d null null q1 q1_b flop
areg2 next2 div_d null null q2 q2_b flop
areg3 next3 div_d null null q3 q3_b flop
.model flop d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0 rise_delay=50p fall_delay=50p)
asum0 q0 sum0 inverter
asum1 [q1 q0] sum1 xnor
acarry2 [q1 q0] carry2 or
asum2 [q2 carry2] sum2 xnor
acarry3 [q2 q1 q0] carry3 or
asum3 [q3 carry3] sum3 xor
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
.model xnor d_xnor(rise_delay=50p fall_delay=50p)
.model xor d_xor(rise_delay=50p fall_delay=50p)
.model or d_or(rise_delay=50p fall_delay=50p)
.model and d_and(rise_delay=50p fall_delay=50p)

* The count enable is low for the 1.6 GHz run, which holds ratio 16.
vcount count 0 {counting*vdd}
agate0 [sum0 count_d] next0 and
agate1 [sum1 count_d] next1 and
agate2 [sum2 count_d] next2 and
agate3 [sum3 count_d] next3 and

* REGISTER OUTPUT STAGE
adrive [q0_b q1_b q2_b q3_b] [drive0 drive1 drive2 drive3] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xout0 drive0 vss vss vdd vdd mod0 sky130_fd_sc_hd__inv_1
xout1 drive1 vss vss vdd vdd mod1 sky130_fd_sc_hd__inv_1
xout2 drive2 vss vss vdd vdd mod2 sky130_fd_sc_hd__inv_1
xout3 drive3 vss vss vdd vdd mod3 sky130_fd_sc_hd__inv_1
cmod0 mod0 vss 5f
cmod1 mod1 vss 5f
cmod2 mod2 vss 5f
cmod3 mod3 vss 5f

* A 50 ps step limit in place of 20 ps left every count unchanged and i_ua within 0.3 % at tt.
* reltol 5e-4 in place of the configuration's 1e-4 halves the accepted steps and drops 70 to 95 % of
* the rejected ones, for 41 to 49 % fewer Newton iterations. Every count stayed as it was at tt, ss
* and ff, and i_ua moved by 0.2 % at most. Note that i_ua scatters by about 1 % with the tolerance
* (91.02 uA at 1e-5, 90.39 at 3e-4 and 90.77 at 1e-3, at tt).
.options method=trap xtrtol=7 klu reltol=5e-4
.tran 20p 430n 0 50p

.control
set num_threads=1
save v(div) v(vdut) i(vdut) v(mod0) v(mod1) v(mod2) v(mod3)
let failed = 0

* RATIO SEQUENCE AT 1 GHZ
run
meas tran vsupply find v(vdut) at=1n
let half = vsupply / 2
let fin = 1e9
let periods = 0
let errors = 0
let seen = vector(16) * 0
let k = 2
let tprev = -1
let tfirst = -1
while k le 18
  let tk = -1
  meas tran tk when v(div)=$&half rise=$&k
  if tk lt 0
    echo "mmd bench: divided edge $&k missing at 1 GHz"
    let failed = failed + 1
    break
  end
  if tprev gt 0
    let tsample = tprev + 3n
    let bit0 = -1
    let bit1 = -1
    let bit2 = -1
    let bit3 = -1
    meas tran bit0 find v(mod0) at=$&tsample
    meas tran bit1 find v(mod1) at=$&tsample
    meas tran bit2 find v(mod2) at=$&tsample
    meas tran bit3 find v(mod3) at=$&tsample
    if (bit0 lt -0.5) + (bit1 lt -0.5) + (bit2 lt -0.5) + (bit3 lt -0.5) gt 0
      echo "mmd bench: modulus not read after edge $&k"
      let failed = failed + 1
      break
    end
    let ratio = 16 + (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
    let counted = floor((tk - tprev) * fin + 0.5)
    echo "period $&periods: set $&ratio counted $&counted"
    let slot = ratio - 16
    let seen[slot] = 1
    if counted ne ratio
      let errors = errors + 1
    end
    let periods = periods + 1
  else
    let tfirst = tk
  end
  let tprev = tk
  let k = k + 1
end
let current = 1
meas tran current avg i(vdut) from=$&tfirst to=$&tprev
if current gt 0
  echo "mmd bench: supply current not measured"
  let failed = failed + 1
end
let i_ua = -current * 1e6
let ratios = mean(seen) * length(seen)
set ratios_seen = "$&ratios"
set errors_seen = "$&errors"
set periods_seen = "$&periods"
set current_ua = "$&i_ua"
set failed_runs = "$&failed"
set half_level = "$&half"
let points = length(time)
set ratio_points = "$&points"
rusage all

* RATIO 16 AT 1.6 GHZ
alterparam fclk=1.6e9
alterparam counting=0
reset
tran 20p 90n 0 50p
let points = length(time)
rusage all
let fin = 1.6e9
let fast_ok = 1
let fast_periods = 0
let k = 3
let tprev = -1
while k le 8
  let tk = -1
  meas tran tk when v(div)=$half_level rise=$&k
  if tk lt 0
    let fast_ok = 0
    break
  end
  if tprev gt 0
    let counted = floor((tk - tprev) * fin + 0.5)
    echo "fast period $&fast_periods: counted $&counted"
    if counted ne 16
      let fast_ok = 0
    end
    let fast_periods = fast_periods + 1
  end
  let tprev = tk
  let k = k + 1
end
if fast_periods lt 5
  let fast_ok = 0
end

* FIGURES
if $failed_runs gt 0
  echo "mmd bench: $failed_runs measurement(s) failed, no figures printed"
  quit 1
end
if $periods_seen lt 16
  echo "mmd bench: only $periods_seen divided periods checked"
  quit 1
end
if $ratios_seen lt 16
  echo "mmd bench: only $ratios_seen of the 16 ratios set"
  quit 1
end
echo "ratio_errors = $errors_seen"
echo "fmax_ok = $&fast_ok"
echo "i_ua = $current_ua"
let points = points + $ratio_points
echo "points = $&points"
.endc

.end
