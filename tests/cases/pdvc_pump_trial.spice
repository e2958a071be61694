* pdvc_pump_trial: the pump's DN sink and its cascode with one filter capacitor

.subckt pdvc_pump_trial iin vcas out vss
XM1 iin vcas nref vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=1
XM2 nref iin vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 m=1
XM3 dn_s iin vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 m=10
XM4 out vcas dn_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=10
XC1 vcas vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
