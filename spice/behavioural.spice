* waspclk behavioural stand-ins

* Every subcircuit has the port order of its transistor leaf, so the loop bench can swap
* one block at a time. These are bring-up aids and never part of the product netlist.
* Digital levels follow vdd, so the corner's .param vdd must be defined.

* COMMON MODELS
.model bhv_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model bhv_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.model bhv_dff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
.model bhv_and d_and rise_delay=10p fall_delay=10p
.model bhv_or d_or rise_delay=10p fall_delay=10p
.model bhv_nor d_nor rise_delay=10p fall_delay=10p
.model bhv_xnor d_xnor rise_delay=10p fall_delay=10p
.model bhv_inv d_inverter rise_delay=10p fall_delay=10p

* BIAS
.subckt bias iin ivco ipump ipdvc vdd vss
vsense iin diode 0
rdiode diode vss 70k
bvco vdd ivco i=i(vsense)*min(1, max(0, v(vdd, ivco)/0.2))
bpump vdd ipump i=i(vsense)*min(1, max(0, v(vdd, ipump)/0.2))
bpdvc vdd ipdvc i=i(vsense)*min(1, max(0, v(vdd, ipdvc)/0.2))
.ends

* PFD
* Tristate PFD with a 400 ps reset path and the registered wide flag. The missing-edge
* latch is not modelled, so ref_miss stays low.
.subckt pfd ref div hold_en up up_b dn dn_b wide ref_miss vdd vss
asense [ref div] [dref ddiv] bhv_sense
aone [vdd] [high] bhv_sense

aup high dref null reset dup dup_b bhv_dff
adn high ddiv null reset ddn ddn_b bhv_dff
aboth [dup ddn] both bhv_and
.model bhv_reset_delay d_buffer rise_delay=400p fall_delay=100p
areset both reset bhv_reset_delay

.model bhv_wide_delay d_buffer rise_delay=5n fall_delay=5n
arefl dref dref5 bhv_wide_delay
adivl ddiv ddiv5 bhv_wide_delay
awideu dup dref5 null null wideu null bhv_dff
awided ddn ddiv5 null null wided null bhv_dff
awide [wideu wided] dwide bhv_or

adrive [dup dup_b ddn ddn_b dwide] [up up_b dn dn_b wide] bhv_drive
bmiss ref_miss vss v=0
.ends

* PDVC AND PUMP
* 100 uA base current into out and the boost current into vint, both gated by en. A ramp of 0.1 V/ns
* runs while up or dn is high and is reset between pulses, and the boost follows it from 0 at 4 ns to
* its 300 uA clamp at 10 ns. The headroom factors stand in for the current sources leaving saturation
* near the rails.
.subckt pdvc_pump up up_b dn dn_b en ipump ipdvc out vint vdd vss
rpump ipump vss 70k
rpdvc ipdvc vss 70k
bramp vss ramp i=1e-4*max(v(up, vss), v(dn, vss))/v(vdd, vss)*u(1.2 - v(ramp, vss)) - 1e-3*v(ramp, vss)*(1 - max(v(up, vss), v(dn, vss))/v(vdd, vss))
cramp ramp vss 1p
bboost boost vss v=min(1, max(0, (v(ramp, vss) - 0.4)/0.6))
bgate gate vss v=0.5*(1 + tanh((v(en, vss) - 0.5*v(vdd, vss))/0.05))
bsrc srcl vss v=v(gate)*0.5*(1 + tanh((v(up, vss) - 0.5*v(vdd, vss))/0.05))
bsnk snkl vss v=v(gate)*0.5*(1 + tanh((v(dn, vss) - 0.5*v(vdd, vss))/0.05))
bup vdd out i=100u*v(srcl)*max(0, tanh(v(vdd, out)/0.15))
bdn out vss i=100u*v(snkl)*max(0, tanh(v(out, vss)/0.15))
bboostup vdd vint i=300u*v(boost)*v(srcl)*max(0, tanh(v(vdd, vint)/0.15))
bboostdn vint vss i=300u*v(boost)*v(snkl)*max(0, tanh(v(vint, vss)/0.15))
.ends

* LOOP FILTER
* The preset taps (0.45, 0.85 and 1.25 V) are reached through 100 Ohm.
.subckt lpf vctrl vint preset1 preset0 join vdd vss
r1 vctrl vint 6.3k
c1 vint vss 125p
c2 vctrl vss 4p
bbit1 bit1 vss v=0.5*(1 + tanh((v(preset1, vss) - 0.5*v(vdd, vss))/0.05))
bbit0 bit0 vss v=0.5*(1 + tanh((v(preset0, vss) - 0.5*v(vdd, vss))/0.05))
btap tap vss v=v(bit1)*(0.85 + 0.4*v(bit0)) + (1 - v(bit1))*0.45
bon on vss v=max(v(bit1), v(bit0))
bpresetc vctrl vss i=1e-2*v(on)*(v(vctrl, vss) - v(tap))
bpreseti vint vss i=1e-2*v(on)*(v(vint, vss) - v(tap))
.ends

* VCO
* Band 8 runs at 870 MHz at 0.85 V, each band step is 4.1 % and Kvco/f is 0.2 /V. The
* phase is integrated on a capacitor in cycles. An XSPICE d_osc here made ngspice stop
* with a collapsed timestep once transistor blocks shared the deck.
.subckt vco vctrl band3 band2 band1 band0 en vp vn ibias vdd vss
rbias ibias vss 70k
bcode code vss v=8*u(v(band3, vss) - 0.5*v(vdd, vss)) + 4*u(v(band2, vss) - 0.5*v(vdd, vss))
+ + 2*u(v(band1, vss) - 0.5*v(vdd, vss)) + u(v(band0, vss) - 0.5*v(vdd, vss))
bghz ghz vss v=u(v(en, vss) - 0.5*v(vdd, vss))*0.870*exp(0.04018*(v(code) - 8) + 0.2*(v(vctrl, vss) - 0.85))
bphase vss phase i=1e-3*v(ghz)*min(1, time/1e-12)
cphase phase vss 1p
rphase phase vss 1e15
bvp vp vss v=0.5*v(vdd, vss) + 0.3*tanh(sin(6.283185307*v(phase))/0.2)
bvn vn vss v=0.5*v(vdd, vss) - 0.3*tanh(sin(6.283185307*v(phase))/0.2)
.ends

* OUTPUT BUFFER
.subckt outbuf vp vn out vdd vss
bdrive drive vss v=v(vdd, vss)*0.5*(1 + tanh((v(vp) - v(vn))/0.05))
rdrive drive out 200
.ends

* MULTI-MODULUS DIVIDER
* A down counter loaded with mod when it reaches 1, so it divides by mod (16 to 31).
* Its top bit is the output, which rises at the load edge, and mod is sampled there.
.subckt mmd clk mod4 mod3 mod2 mod1 mod0 div vdd vss
asense [clk mod4 mod3 mod2 mod1 mod0] [dclk m4 m3 m2 m1 m0] bhv_sense

aq0 n0 dclk null null q0 qb0 bhv_dff
aq1 n1 dclk null null q1 qb1 bhv_dff
aq2 n2 dclk null null q2 qb2 bhv_dff
aq3 n3 dclk null null q3 qb3 bhv_dff
aq4 n4 dclk null null q4 qb4 bhv_dff

* terminal count and decrement
aupper [q1 q2 q3 q4] upper bhv_nor
aterm [q0 upper] term bhv_and
anterm term nterm bhv_inv
aor01 [q0 q1] or01 bhv_or
aor012 [q0 q1 q2] or012 bhv_or
aor0123 [q0 q1 q2 q3] or0123 bhv_or
adec1 [q1 q0] dec1 bhv_xnor
adec2 [q2 or01] dec2 bhv_xnor
adec3 [q3 or012] dec3 bhv_xnor
adec4 [q4 or0123] dec4 bhv_xnor

* load or count
al0 [term m0] l0 bhv_and
al1 [term m1] l1 bhv_and
al2 [term m2] l2 bhv_and
al3 [term m3] l3 bhv_and
al4 [term m4] l4 bhv_and
ac0 [nterm qb0] c0 bhv_and
ac1 [nterm dec1] c1 bhv_and
ac2 [nterm dec2] c2 bhv_and
ac3 [nterm dec3] c3 bhv_and
ac4 [nterm dec4] c4 bhv_and
an0 [l0 c0] n0 bhv_or
an1 [l1 c1] n1 bhv_or
an2 [l2 c2] n2 bhv_or
an3 [l3 c3] n3 bhv_or
an4 [l4 c4] n4 bhv_or

adrive [q4] [div] bhv_drive
.ends

* CLOCK MUX
* A plain select with no synchronisers, so it is not glitch-free.
.subckt clkmux ref pll sel out used_pll vdd vss
bsel pick vss v=0.5*(1 + tanh((v(sel, vss) - 0.5*v(vdd, vss))/0.05))
bref refl vss v=0.5*(1 + tanh((v(ref, vss) - 0.5*v(vdd, vss))/0.05))
bpll plll vss v=0.5*(1 + tanh((v(pll, vss) - 0.5*v(vdd, vss))/0.05))
bdrive drive vss v=v(vdd, vss)*(v(pick)*v(plll) + (1 - v(pick))*v(refl))
rdrive drive out 200
bused usedd vss v=v(vdd, vss)*v(pick)
rused usedd used_pll 200
.ends
