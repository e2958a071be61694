mux and buffer bench: bypass to PLL and back

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE, 40 MHZ
* It stops high from 315 ns to 395 ns, across the second request for the bypass.
vref ref_src 0 pulse(0 {vdd} 3n 60p 60p 12.44n 25n)
vrun ref_run 0 pwl(0 {vdd} 315n {vdd} 315.06n 0 395n 0 395.06n {vdd})
xrefdrive ref_src ref_run vss vss vdd vdd ref sky130_fd_sc_hd__nand2_2
cref ref vss 5f

* PLL OUTPUT THROUGH THE OUTPUT BUFFER
* The ring's differential swing, from its own source impedance.
vringp ring_p 0 sin({vdd-0.35} 0.35 1e9 0 0 0)
vringn ring_n 0 sin({vdd-0.35} 0.35 1e9 0 0 180)
rringp ring_p vp 1k
rringn ring_n vn 1k
cvp vp vss 5f
cvn vn vss 5f
xbuf vp vn pll vdd vss outbuf
cpll pll vss 8f

* SELECT, ASYNCHRONOUS TO BOTH CLOCKS
* Events move only in steps of 25 ns, so that each keeps its phase to both clocks.
* The second request for the PLL lands on a rising reference edge.
vsel sel_src 0 pwl(0 {vdd} 83.3n {vdd} 83.36n 0 146.7n 0 146.76n {vdd}
+ 240.45n {vdd} 240.51n 0 328.4n 0 328.46n {vdd})
xseldrive sel_src vss vss vdd vdd sel sky130_fd_sc_hd__inv_1

* MUX AND ITS LOAD
.include build/xschem/clkmux.spice
xdut ref pll sel out used_pll vdd vss clkmux
cout out vss 20f
xload out vss vss vdd vdd out_tree sky130_fd_sc_hd__clkbuf_4
cused used_pll vss 5f

* A 30 ps step limit in place of 10 ps moved the shortest pulse by 0.5 ps or less at tt, ss and ff.
.options method=trap klu
.tran 10p 475n 0 30p

.control
set num_threads=1
save v(out) v(used_pll) v(vdd) v(pll) v(ref) v(xdut.pll_on) v(xdut.ref_on)
run
let failed = 0
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
let low_level = vsupply * 0.2
let high_level = vsupply * 0.8
let tstart = 60n

* SHORTEST PULSE ON OUT
meas tran tlast when v(out)=$&half rise=last
meas tran flast when v(out)=$&half fall=last
let shortest = 1
let shortest_at = 0
let pulses = 0
let k = 1
while k le 400
  let tr = -1
  meas tran tr when v(out)=$&half rise=$&k
  let k = k + 1
  if tr lt 0
    let failed = failed + 1
    break
  end
  if tr lt tstart
    continue
  end
  if tr ge flast
    break
  end
  let tf = -1
  meas tran tf when v(out)=$&half fall=1 from=$&tr
  if tf lt 0
    let failed = failed + 1
    break
  end
  let width = tf - tr
  if width lt shortest
    let shortest = width
    let shortest_at = tr
  end
  let pulses = pulses + 1
  if tf ge tlast
    break
  end
  let tn = -1
  meas tran tn when v(out)=$&half rise=1 from=$&tf
  if tn lt 0
    let failed = failed + 1
    break
  end
  let width = tn - tf
  if width lt shortest
    let shortest = width
    let shortest_at = tf
  end
end

* RUNTS, RISES COUNTED AT THREE LEVELS
let counts = vector(3)
let levels = vector(3)
let levels[0] = low_level
let levels[1] = half
let levels[2] = high_level
let j = 0
while j lt 3
  let level = levels[j]
  meas tran tend when v(out)=$&level rise=last
  let count = 0
  let k = 1
  while k le 400
    let tr = -1
    meas tran tr when v(out)=$&level rise=$&k
    if tr lt 0
      let failed = failed + 1
      break
    end
    if tr ge tstart
      let count = count + 1
    end
    if tr ge tend
      break
    end
    let k = k + 1
  end
  let counts[j] = count
  let j = j + 1
end
echo "rises after 60 ns at 20, 50 and 80 percent: $&counts"
if counts[0] ne counts[1]
  let shortest = 0
end
if counts[2] ne counts[1]
  let shortest = 0
end

* USED_PLL AGAINST SEL
let used_first = -1
let used_second = -1
let used_third = -1
let used_fourth = -1
let used_fifth = -1
meas tran used_first find v(used_pll) at=80n
meas tran used_second find v(used_pll) at=145n
meas tran used_third find v(used_pll) at=237n
meas tran used_fourth find v(used_pll) at=327n
meas tran used_fifth find v(used_pll) at=473n
let failed = failed + (used_first lt -0.5) + (used_second lt -0.5) + (used_third lt -0.5)
let failed = failed + (used_fourth lt -0.5) + (used_fifth lt -0.5)
let used_ok = (used_first lt half) * (used_second gt half) * (used_third lt half)
let used_ok = used_ok * (used_fourth gt half) * (used_fifth lt half)
let pll_on_at = -1
let pll_off_at = -1
meas tran pll_on_at when v(used_pll)=$&half rise=1 from=83n
meas tran pll_off_at when v(used_pll)=$&half fall=1 from=146n
let failed = failed + (pll_on_at lt 0) + (pll_off_at lt 0)
let delay_on = (pll_on_at - 83.3n) * 1e9
let delay_off = (pll_off_at - 146.7n) * 1e9
echo "used_pll rose $&delay_on ns and fell $&delay_off ns after sel"

* OUTPUT STOPPED WITH THE REFERENCE, THEN BACK ON IT
let pll_gone = -1
meas tran pll_gone when v(used_pll)=$&half fall=1 from=328.4n
let failed = failed + (pll_gone lt 0)
let first_ref_edge = -1
meas tran first_ref_edge when v(out)=$&half rise=1 from=$&pll_gone
let failed = failed + (first_ref_edge lt 0)
let gap = (first_ref_edge - pll_gone) * 1e9
echo "output held low for $&gap ns while the reference was stopped"
if first_ref_edge lt 403n
  let used_ok = 0
end

* ENABLES AGAINST THEIR CLOCKS
* Each enable must settle inside its clock's low phase, so the margin is read from its crossing to
* the clock's next rising edge, over both switches each way.
let enable_margins = vector(2)
let sides = 0
foreach side pll ref
  let clock_margin = 1
  foreach edge rise fall
    let k = 1
    while k le 2
      let te = -1
      if sides eq 0
        meas tran te when v(xdut.pll_on)=$&half $edge=$&k
      else
        meas tran te when v(xdut.ref_on)=$&half $edge=$&k
      end
      if te lt 0
        let failed = failed + 1
        break
      end
      let tc = -1
      meas tran tc when v($side)=$&half rise=1 from=$&te
      if tc lt 0
        let failed = failed + 1
        break
      end
      if tc - te lt clock_margin
        let clock_margin = tc - te
      end
      let k = k + 1
    end
  end
  let enable_margins[sides] = clock_margin
  let sides = sides + 1
end

* FIGURES
if failed gt 0
  echo "mux bench: $&failed measurement(s) failed, no figures printed"
  quit 1
end
if pulses lt 40
  echo "mux bench: only $&pulses pulses seen after 60 ns"
  quit 1
end
let shortest_ps = shortest * 1e12
let shortest_ns = shortest_at * 1e9
echo "shortest pulse starts at $&shortest_ns ns"
echo "min_pulse_ps = $&shortest_ps"
echo "used_pll_ok = $&used_ok"
let pll_margin_ps = enable_margins[0] * 1e12
let ref_margin_ns = enable_margins[1] * 1e9
echo "pll_enable_margin_ps = $&pll_margin_ps"
echo "ref_enable_margin_ns = $&ref_margin_ns"
rusage all
.endc

.end
