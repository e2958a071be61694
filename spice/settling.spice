* Stand-in for the VCO, output buffer and divider in the loop's settling run. It is a bench
* aid and never part of the product netlist. The curve (v1..v7 in V, f1..f7 in GHz, rising)
* is the transistor VCO's, measured through the bias leaf by the loop bench for one band at
* the corner, so the band inputs are left out.

.subckt settling_clock vctrl en ivco mod4 mod3 mod2 mod1 mod0 div vdd vss
+ v1=0.45 v2=0.65 v3=0.80 v4=0.85 v5=0.90 v6=1.05 v7=1.25
+ f1=0.90 f2=0.94 f3=0.97 f4=0.98 f5=0.99 f6=1.02 f7=1.06

.model clock_sense adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model clock_level adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model clock_turn dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
.model clock_toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model clock_inv d_inverter rise_delay=1p fall_delay=1p
.model clock_late d_buffer rise_delay=50p fall_delay=50p
.model clock_one d_pullup

* BIAS LOAD
rivco ivco vss 70k

* FREQUENCY
aen [en] [den] clock_level
aon [den] [on] clock_turn
bghz ghz vss v=v(on)*pwl(v(vctrl, vss), v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6, v7, f7)

* MODULUS
bm m vss v=16*0.5*(1 + tanh((v(mod4, vss) - 0.5*v(vdd, vss))/0.05))
+ + 8*0.5*(1 + tanh((v(mod3, vss) - 0.5*v(vdd, vss))/0.05))
+ + 4*0.5*(1 + tanh((v(mod2, vss) - 0.5*v(vdd, vss))/0.05))
+ + 2*0.5*(1 + tanh((v(mod1, vss) - 0.5*v(vdd, vss))/0.05))
+ + 0.5*(1 + tanh((v(mod0, vss) - 0.5*v(vdd, vss))/0.05))

* PHASE
* Two integrators take turns, 1 V a VCO cycle. The counting one holds the cycles since the
* last divided edge, so the integrated value stays under 32 V and reltol cannot eat the
* phase. Both integrate the VCO frequency all the time, and the idle one is also pulled
* to the counting one less the modulus with a 1 ns time constant, so it starts its turn
* with the overshoot carried over and no phase is lost at the handover. The old counter
* starts its pull 50 ps after the new one stops, so neither follows the other through the
* switch. An earlier form counted on one integrator at a time and pulled the idle one with
* a 2 ps time constant through 1 ps bridge edges. It lost 0.002 cycles a period even at a
* 10 ps step, and the loop at tt took 5 % more time points and 27 % more CPU with it.
ba vss a i=1e-3*v(ghz) - (1 - v(turn))*(1 - v(late))*1e-3*(v(a) - v(b) + v(m))
ca a vss 1p
ra a vss 1e12
bb vss b i=1e-3*v(ghz) - v(turn)*v(late)*1e-3*(v(b) - v(a) + v(m))
cb b vss 1p
rb b vss 1e12
bcount count vss v=v(turn)*v(a) + (1 - v(turn))*v(b)

* HANDOVER
* The bridge samples only at time points, so the handover can come a step late. That costs
* no phase, and the divided edge does not wait for it.
bover over vss v=v(count) - v(m)
aover [over] [dover] clock_sense
aone one clock_one
atoggle one dover null null dturn null clock_toggle
aturn [dturn] [turn] clock_turn
adelay dturn dturn_late clock_late
alate [dturn_late] [late] clock_turn

* DIVIDED CLOCK
* The idle integrator holds the count less the modulus, so it crosses zero when the period
* ends and the rising edge follows it smoothly. The ratio is read from mod only in that
* count, and the logic loads the next one right after each divided rising edge, so the
* period that edge starts runs at the new ratio, as in the chain. The first half of the
* next period is held high by the count itself.
bidle idle vss v=v(turn)*v(b) + (1 - v(turn))*v(a)
bedge edge vss v=0.5*(1 + tanh(v(idle)/0.05))
bhalf half vss v=v(count) - 0.5*v(m)
ahalf [half] [dlate] clock_sense
ainv dlate dfirst clock_inv
afirst [dfirst] [first] clock_turn
bdrive drive vss v=v(on)*v(vdd, vss)*max(v(edge), v(first))

* OUTPUT STAGE, SIZED AS THE DIVIDER'S
xo1 div_b drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xo2 div_b drive vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xo3 div div_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631
xo4 div div_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726

.ends
