* waspclk analog core

* Wire loads are estimates, 2 fF plus 0.15 fF/um of route, placed on every net between
* blocks. The assumed route length of each net is given beside its capacitor.

.subckt waspclk_core ref_clk ibias mod4 mod3 mod2 mod1 mod0 band3 band2 band1 band0
+ vco_en pump_en preset1 preset0 hold_en sel div wide ref_miss clk_out used_pll
+ avdd avss dvdd dvss

* BIAS
xbias ibias ivco ipump ipdvc avdd avss bias

* PHASE DETECTOR AND PUMP
xpfd ref_clk div hold_en up up_b dn dn_b wide ref_miss dvdd dvss pfd
xpdvc_pump up up_b dn dn_b pump_en ipump ipdvc vctrl vint avdd avss pdvc_pump
xlpf vctrl vint preset1 preset0 ref_miss avdd avss lpf

* OSCILLATOR
xvco vctrl band3 band2 band1 band0 vco_en vp vn ivco avdd avss vco
xoutbuf vp vn clk_pll avdd avss outbuf

* DIVIDER AND OUTPUT MUX
xmmd clk_pll mod4 mod3 mod2 mod1 mod0 div dvdd dvss mmd
xmux ref_clk clk_pll sel clk_out used_pll dvdd dvss clkmux

* WIRE LOADS, ANALOG
cw_ibias ibias avss 17f     $ 100 um
cw_ivco ivco avss 17f       $ 100 um
cw_ipump ipump avss 17f     $ 100 um
cw_ipdvc ipdvc avss 17f     $ 100 um
cw_vctrl vctrl avss 17f     $ 100 um
cw_vint vint avss 9.5f      $ 50 um
cw_vp vp avss 6.5f          $ 30 um
cw_vn vn avss 6.5f          $ 30 um
cw_clk_pll clk_pll avss 14f $ 80 um
cw_up up avss 11f           $ 60 um
cw_up_b up_b avss 11f       $ 60 um
cw_dn dn avss 11f           $ 60 um
cw_dn_b dn_b avss 11f       $ 60 um

* WIRE LOADS, CONTROL AND CLOCKS
cw_ref_clk ref_clk dvss 32f $ 200 um
cw_div div dvss 24.5f       $ 150 um
cw_clk_out clk_out dvss 17f $ 100 um
cw_used_pll used_pll dvss 17f $ 100 um
cw_wide wide dvss 24.5f     $ 150 um
cw_ref_miss ref_miss dvss 24.5f $ 150 um
cw_hold_en hold_en dvss 24.5f $ 150 um
cw_sel sel dvss 17f         $ 100 um
cw_mod4 mod4 dvss 17f       $ 100 um
cw_mod3 mod3 dvss 17f       $ 100 um
cw_mod2 mod2 dvss 17f       $ 100 um
cw_mod1 mod1 dvss 17f       $ 100 um
cw_mod0 mod0 dvss 17f       $ 100 um
cw_band3 band3 avss 24.5f   $ 150 um
cw_band2 band2 avss 24.5f   $ 150 um
cw_band1 band1 avss 24.5f   $ 150 um
cw_band0 band0 avss 24.5f   $ 150 um
cw_vco_en vco_en avss 24.5f $ 150 um
cw_pump_en pump_en avss 24.5f $ 150 um
cw_preset1 preset1 avss 24.5f $ 150 um
cw_preset0 preset0 avss 24.5f $ 150 um

.ends
