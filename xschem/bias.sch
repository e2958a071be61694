v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iin}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 8/4: about 0.2 V overdrive at 10 uA, long L for output resistance} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=iin}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {equal to M1, copies 10 uA into the pMOS diode} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M3
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -220 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -250 0 1 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 16/2: Vsg near 1.2 V at 10 uA (1.3 V at ss, -40 C), so M2 keeps 0.4 to 0.5 V of drain at 1.71 V} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M4
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -220 0 0 {name=l13 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 580 -250 0 1 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -280 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -250 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {equal to M3, 10 uA into the VCO's diode} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M5
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -220 0 0 {name=l17 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 880 -250 0 1 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -280 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -250 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {equal to M3, 10 uA into the pump's diode} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M6
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -220 0 0 {name=l21 sig_type=std_logic lab=ipdvc}
C {lab_pin.sym} 1180 -250 0 1 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -280 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -250 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {equal to M3, 10 uA into the PDVC's diode} 1140 -200 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=iin}
C {opin.sym} -300 -260 0 0 {name=p2 lab=ivco}
C {opin.sym} -300 -220 0 0 {name=p3 lab=ipump}
C {opin.sym} -300 -180 0 0 {name=p4 lab=ipdvc}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {The copies read within 1 % of iin at tt, 1.8 V, 27 C, at ss and ff at 125 C, and at ff, 1.89 V, -40 C, and 2.0 to 2.5 % low
at 1.71 V, -40 C (tt and ss), with the users' diodes between 0.7 and 1.2 V. The error comes from M2's drain
sitting up to 0.4 V below M1's. The VCO's range carries the loss.} -300 150 0 0 0.25 0.25 {}
