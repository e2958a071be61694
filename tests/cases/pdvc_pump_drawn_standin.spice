* Stand-ins with known currents for testing the drawn pdvc_pump bench, never for sign-off

.param i_up_standin=450u i_dn_standin=420u

.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
bdrive drive 0 v = v(vpwr)*0.5*(1 - tanh(20*(v(a) - 0.5*v(vpwr))))
rdrive drive y 1k
cload y 0 20f
.ends

.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
bdrive drive 0 v = v(vpwr)*0.5*(1 - tanh(20*(v(a) - 0.5*v(vpwr))))
rdrive drive y 2k
cload y 0 10f
.ends

* UP sources i_up_standin into out and DN sinks i_dn_standin from vint while each pulse is high.
.subckt pdvc_pump up up_b dn dn_b en ipump ipdvc out vint vdd vss
bup vdd out i = i_up_standin*0.5*(1 + tanh(20*(v(up) - 0.9)))
bdn vint vss i = i_dn_standin*0.5*(1 + tanh(20*(v(dn) - 0.9)))
rpump ipump vss 10k
rpdvc ipdvc vss 10k
.ends

.subckt lpf vctrl vint preset1 preset0 join vdd vss
c2 vctrl vss 4p
c1 vint vss 200p
r1 vctrl vint 10k
.ends
