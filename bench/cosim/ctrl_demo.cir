waspclk_ctrl co-simulated through d_cosim, demo

.param vsup=1.8 tdiv=25n

* SUPPLY AND DIVIDED CLOCK
vdd vdd 0 {vsup}
vdiv div_src 0 pulse(0 {vsup} 5n 100p 100p {tdiv/2-100p} {tdiv})
rdiv div_src div 100
cdiv div 0 5f
* Verilator starts every flop at zero, and the synchronised reset has no falling edge
* to act on, so the outputs read zero until the first div rising edge.
vrst rst 0 pwl(0 0 30n 0 30.1n {vsup})
vref ref_src 0 pulse(0 {vsup} 5n 100p 100p {12.5n-100p} 25n)
rref ref_src ref 100
cref ref 0 5f

* INPUT BRIDGES
* Both thresholds sit at mid-supply. An adc_bridge reports an unknown state between
* them, and Icarus takes 0 to x and x to 1 as two rising edges.
abridge_in [div rst ref] [div_d rst_d ref_d] bridge_in
.model bridge_in adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p

* CONSTANT INPUTS
ahigh d1 logic_high
alow d0 logic_low
.model logic_high d_pullup
.model logic_low d_pulldown

* CONTROL LOGIC
* Nodes are listed most significant bit first: in[31:16] n_frac = 58982,
* in[15:11] n_int = 24, in[10:7] band_set = 12, in[6:0] ref_miss wide
* band_manual pll_en rst_n ref div. The output delay stands for the clock to
* output delay of the synthesised logic.
actrl [d1 d1 d1 d0 d0 d1 d1 d0 d0 d1 d1 d0 d0 d1 d1 d0
+      d1 d1 d0 d0 d0 d1 d1 d0 d0 d0 d0 d1 d1 rst_d ref_d div_d]
+     [vco_en ref_present using_pll cal_fail ref_lost locked sel hold_en preset1_d preset0_d pump_en_d
+      band3_d band2_d band1_d band0_d mod4_d mod3_d mod2_d mod1_d mod0_d] ctrl
.model ctrl d_cosim simulation="./waspclk_ctrl_cosim.so" delay=400p

* OUTPUT BRIDGES
abridge_out [mod4_d mod3_d mod2_d mod1_d mod0_d pump_en_d preset1_d preset0_d]
+           [mod4 mod3 mod2 mod1 mod0 pump_en preset1 preset0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vsup} t_rise=100p t_fall=100p
cmod4 mod4 0 5f
cmod3 mod3 0 5f
cmod2 mod2 0 5f
cmod1 mod1 0 5f
cmod0 mod0 0 5f
cpump pump_en 0 5f
cpreset1 preset1 0 5f
cpreset0 preset0 0 5f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2u 0 50p
wrdata ctrl_demo.txt v(div) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0) v(pump_en) v(preset1) v(preset0)
.endc
.end
