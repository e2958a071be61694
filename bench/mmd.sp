mmd bench: ratio check at 1 GHz and ratio 16 at 1.6 GHz

.include $ROOT/spice/mmd.spice

.param fclk=1e9
.param counting=1

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* INPUT CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {0.5/fclk-50p} {1/fclk})
xdrive clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkinv_4
vss vss 0 0
cclk clk vss 6f

* DIVIDER
xdut clk mod4 mod3 mod2 mod1 mod0 div vdut vss mmd
xtie vss vss vdd vdd mod4 tie_low sky130_fd_sc_hd__conb_1

* DIVIDED CLOCK LOAD
cdiv div vss 10f
xclkbuf div vss vss vdd vdd div_tree sky130_fd_sc_hd__clkbuf_2

* MODULUS REGISTER
* Stands in for the MASH output register, which loads mod right after each divided rising edge.
* The register adds 7 to itself each divided period, so any 16 periods in a row set every ratio
* from 16 to 31 once, and steps of +7 and -9 mix long and short periods.
xreg0 div next0 vss vss vdd vdd mod0 sky130_fd_sc_hd__dfxtp_1
xreg1 div next1 vss vss vdd vdd mod1 sky130_fd_sc_hd__dfxtp_1
xreg2 div next2 vss vss vdd vdd mod2 sky130_fd_sc_hd__dfxtp_1
xreg3 div next3 vss vss vdd vdd mod3 sky130_fd_sc_hd__dfxtp_1
xsum0 mod0 vss vss vdd vdd sum0 sky130_fd_sc_hd__inv_1
xsum1 mod1 mod0 vss vss vdd vdd sum1 sky130_fd_sc_hd__xnor2_1
xcarry2 mod1 mod0 vss vss vdd vdd carry2 sky130_fd_sc_hd__or2_1
xsum2 mod2 carry2 vss vss vdd vdd sum2 sky130_fd_sc_hd__xnor2_1
xcarry3 mod2 mod1 mod0 vss vss vdd vdd carry3 sky130_fd_sc_hd__or3_1
xsum3 mod3 carry3 vss vss vdd vdd sum3 sky130_fd_sc_hd__xor2_1

* The count enable is low for the 1.6 GHz run, which holds ratio 16.
vcount count 0 {counting*vdd}
xgate0 sum0 count vss vss vdd vdd next0 sky130_fd_sc_hd__and2_1
xgate1 sum1 count vss vss vdd vdd next1 sky130_fd_sc_hd__and2_1
xgate2 sum2 count vss vss vdd vdd next2 sky130_fd_sc_hd__and2_1
xgate3 sum3 count vss vss vdd vdd next3 sky130_fd_sc_hd__and2_1
cmod0 mod0 vss 5f
cmod1 mod1 vss 5f
cmod2 mod2 vss 5f
cmod3 mod3 vss 5f

.options method=trap
.tran 20p 450n

.control
set num_threads=1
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

* RATIO 16 AT 1.6 GHZ
alterparam fclk=1.6e9
alterparam counting=0
reset
tran 20p 95n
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
rusage all
.endc

.end
