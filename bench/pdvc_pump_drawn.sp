waspclk drawn pdvc_pump bench: boost current 10 ns into an UP and a DN pulse

.param tr=80p width=12n
.param up_start=5n dn_start=40n level=0.85

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ipump vdd ipump 10u
ipdvc vdd ipdvc 10u

* PULSES
* Each pulse and its complement come from kit inverters, so both edges are real. The DN pulse
* starts 23 ns after the UP pulse ends, where the boost left by a long pulse has decayed.
vup_src up_n 0 pwl(0 {vdd} {up_start} {vdd} {up_start+tr} 0 {up_start+width} 0 {up_start+width+tr} {vdd})
vup_b_src up_p 0 pwl(0 0 {up_start} 0 {up_start+tr} {vdd} {up_start+width} {vdd} {up_start+width+tr} 0)
vdn_src dn_n 0 pwl(0 {vdd} {dn_start} {vdd} {dn_start+tr} 0 {dn_start+width} 0 {dn_start+width+tr} {vdd})
vdn_b_src dn_p 0 pwl(0 0 {dn_start} 0 {dn_start+tr} {vdd} {dn_start+width} {vdd} {dn_start+width+tr} 0)
xup_drive up_n vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xup_b_drive up_p vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2
xdn_drive dn_n vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdn_b_drive dn_p vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_2

* ENABLE
ven en_n 0 0
xen_drive en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut up up_b dn dn_b en ipump ipdvc pump_out pump_vint vdd vss pdvc_pump
vmeter_out pump_out vctrl 0
vmeter_vint pump_vint vint 0

* WIRE LOADS
cup up 0 17f
cup_b up_b 0 17f
cdn dn 0 17f
cdn_b dn_b 0 17f
cout pump_out 0 17f
cvint pump_vint 0 17f

* WINDOW HOLD
* Both filter nodes are held at mid-window through 1 Ohm in place of the loop filter, so the meters
* read the pump alone and every cell of the bench is drawn.
vhold hold 0 {level}
rhold_ctrl hold vctrl 1
rhold_int hold vint 1

.option method=trap reltol=1e-3

.control
set num_threads=1
save v(vdd) v(up) v(dn) i(vmeter_out) i(vmeter_vint)
* The run ends 0.5 ns after the DN reading, ahead of the DN pulse's falling edge.
tran 50p 51.5n 0 100p

* CURRENT AT 10 NS
* The current is averaged over 1 ns around 10 ns, because trap integration rings on the held node.
let half = vecmax(v(vdd))/2
let i_up = -1
let i_dn = -1
let up_edge = -1
let dn_edge = -1
meas tran up_edge when v(up)=$&half rise=1
meas tran dn_edge when v(dn)=$&half rise=1
let missing = (up_edge lt 0) + (dn_edge lt 0)
if missing eq 0
  let i_source = i(vmeter_out) + i(vmeter_vint)
  let i_sink = -1*i_source
  let up_from = up_edge + 9.5n
  let up_to = up_edge + 10.5n
  let dn_from = dn_edge + 9.5n
  let dn_to = dn_edge + 10.5n
  meas tran i_up avg i_source from=$&up_from to=$&up_to
  meas tran i_dn avg i_sink from=$&dn_from to=$&dn_to
  * A window past the end of the run still gives an average, so it counts as missing.
  let run_end = time[length(time) - 1]
  let missing = missing + (dn_to gt run_end)
end
let missing = missing + (i_up le 0) + (i_dn le 0)
if missing eq 0
  let i_up_ua = i_up*1e6
  let i_dn_ua = i_dn*1e6
  let i_10ns_ua = i_up_ua
  if i_dn_ua lt i_up_ua
    let i_10ns_ua = i_dn_ua
  end
  echo "i_up_10ns_ua = $&i_up_ua"
  echo "i_dn_10ns_ua = $&i_dn_ua"
  echo "i_10ns_ua = $&i_10ns_ua"
else
  echo "pdvc_pump bench: $&missing measurements missing, no figure printed"
end
* CPU and time points for the CI's CPU report
rusage all
.endc
.end
