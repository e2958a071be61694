* Stand-in for the VCO, output buffer and divider in the loop's settling run. It is a bench
* aid and never part of the product netlist. The curve (v1..v7 in V, f1..f7 in GHz, rising)
* is the transistor VCO's, measured through the bias leaf by the loop bench for one band at
* the corner, so the band inputs are left out. The divider's next-state table is the model
* divider_next, which the loop bench writes beside its instance.

.subckt settling_clock vctrl en ivco mod4 mod3 mod2 mod1 mod0 div vdd vss
+ v1=0.45 v2=0.65 v3=0.80 v4=0.85 v5=0.90 v6=1.05 v7=1.25
+ f1=0.90 f2=0.94 f3=0.97 f4=0.98 f5=0.99 f6=1.02 f7=1.06
+ delay=0.5n

.model clock_level adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model clock_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.model clock_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model clock_inv d_inverter rise_delay=1p fall_delay=1p
.model clock_late d_buffer rise_delay={delay} fall_delay={delay}

* BIAS LOAD
rivco ivco vss 70k

* OSCILLATOR
* Every VCO edge is an event of d_osc, whose phase integrates the curve at each analog time
* point, so no edge can fall inside a step.
.model clock_ring d_osc cntl_array=[{v1} {v2} {v3} {v4} {v5} {v6} {v7}]
+ freq_array=[{f1*1e9} {f2*1e9} {f3*1e9} {f4*1e9} {f5*1e9} {f6*1e9} {f7*1e9}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
aring vctrl ring clock_ring

* DIVIDER
* The count runs from 0 at a divided edge and wraps when it reaches the ratio, read from mod at
* each VCO edge, so a ratio loaded after the divided edge sets the period that edge starts, as
* in the chain. The output is high for the first eight VCO periods, as the chain's is. The counter is held at
* 0 while en is low, because the ring does not run then. The ratio inputs are the logic's
* digital outputs.
aen [en] [den] clock_level
ahold den hold clock_inv
anext [count0 count1 count2 count3 count4 mod0 mod1 mod2 mod3 mod4]
+ [next0 next1 next2 next3 next4 nexthigh] divider_next
acount0 next0 ring null hold count0 null clock_flop
acount1 next1 ring null hold count1 null clock_flop
acount2 next2 ring null hold count2 null clock_flop
acount3 next3 ring null hold count3 null clock_flop
acount4 next4 ring null hold count4 null clock_flop
ahigh nexthigh ring null hold high null clock_flop

* DIVIDED CLOCK
* The measured delay of the chain from its input edge to div, then a bridge whose ramp is a
* breakpoint, so the solver steps onto every divided edge.
alate high late clock_late
adrive [late] [drive] clock_drive

* OUTPUT STAGE, SIZED AS THE DIVIDER'S
xo1 div_b drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xo2 div_b drive vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xo3 div div_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.08631 nrs=0.08631
xo4 div div_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726

.ends
