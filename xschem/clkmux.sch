v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pll}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sel}
C {opin.sym} -300 120 0 0 {name=p4 lab=out}
C {opin.sym} -300 160 0 0 {name=p5 lab=used_pll}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {REQUESTS, EACH BLOCKED UNTIL THE OTHER CLOCK IS GATED OFF} 0 -140 0 0 0.35 0.35 {}
C {sky130_stdcells/and2b_1.sym} 100 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 -20 0 0 {name=l1 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 40 20 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 160 0 0 0 {name=l3 sig_type=std_logic lab=pll_req}
T {request for the PLL, held off while ref_on is high} 60 50 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_1.sym} 100 400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 380 0 0 {name=l4 sig_type=std_logic lab=sel}
C {lab_pin.sym} 40 420 0 0 {name=l5 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 160 400 0 0 {name=l6 sig_type=std_logic lab=ref_req}
T {request for the reference, held off while pll_on is high} 60 450 0 0 0.18 0.18 {}
T {PLL DOMAIN} 400 -140 0 0 0.35 0.35 {}
C {sky130_stdcells/dfxtp_1.sym} 500 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 -10 0 0 {name=l7 sig_type=std_logic lab=pll}
C {lab_pin.sym} 410 10 0 0 {name=l8 sig_type=std_logic lab=pll_req}
C {lab_pin.sym} 590 -10 0 0 {name=l9 sig_type=std_logic lab=pll_meta}
T {first synchroniser stage} 460 50 0 0 0.18 0.18 {}
C {sky130_stdcells/dfxtp_1.sym} 800 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -10 0 0 {name=l10 sig_type=std_logic lab=pll}
C {lab_pin.sym} 710 10 0 0 {name=l11 sig_type=std_logic lab=pll_meta}
C {lab_pin.sym} 890 -10 0 0 {name=l12 sig_type=std_logic lab=pll_sync}
T {second stage, a full 1 ns to resolve} 760 50 0 0 0.18 0.18 {}
T {REFERENCE DOMAIN} 400 260 0 0 0.35 0.35 {}
C {sky130_stdcells/dfxtp_1.sym} 500 400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 390 0 0 {name=l16 sig_type=std_logic lab=ref}
C {lab_pin.sym} 410 410 0 0 {name=l17 sig_type=std_logic lab=ref_req}
C {lab_pin.sym} 590 390 0 0 {name=l18 sig_type=std_logic lab=ref_meta}
T {first synchroniser stage} 460 450 0 0 0.18 0.18 {}
C {sky130_stdcells/dfxtp_1.sym} 800 400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 390 0 0 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} 710 410 0 0 {name=l20 sig_type=std_logic lab=ref_meta}
C {lab_pin.sym} 890 390 0 0 {name=l21 sig_type=std_logic lab=ref_sync}
T {second stage} 760 450 0 0 0.18 0.18 {}
C {sky130_stdcells/dlxtn_1.sym} 1100 400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1010 390 0 0 {name=l22 sig_type=std_logic lab=ref_sync}
C {lab_pin.sym} 1010 410 0 0 {name=l23 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1190 390 0 0 {name=l24 sig_type=std_logic lab=ref_on}
T {open while ref is low} 1060 450 0 0 0.18 0.18 {}
T {PLL-SIDE LATCH, OPEN WHILE pll IS LOW} 1000 -1460 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1340 0 0 {name=M1
W=1.26
L=0.15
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
C {lab_pin.sym} 1020 -1310 0 0 {name=l41 sig_type=std_logic lab=pll_b}
C {lab_pin.sym} 980 -1340 0 0 {name=l42 sig_type=std_logic lab=pll}
C {lab_pin.sym} 1020 -1370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -1340 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {local clock inverse, about 3 fF of gates to drive} 1045 -1318 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1170 0 0 {name=M2
W=0.64
L=0.15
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
C {lab_pin.sym} 1020 -1200 0 0 {name=l45 sig_type=std_logic lab=pll_b}
C {lab_pin.sym} 980 -1170 0 0 {name=l46 sig_type=std_logic lab=pll}
C {lab_pin.sym} 1020 -1140 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -1170 0 0 {name=l48 sig_type=std_logic lab=vss}
T {half the pMOS width} 1045 -1148 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1340 0 0 {name=M3
W=2
L=0.15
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
C {lab_pin.sym} 1420 -1310 0 0 {name=l49 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1380 -1340 0 0 {name=l50 sig_type=std_logic lab=pll_sync}
C {lab_pin.sym} 1420 -1370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -1340 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {data pMOS, 2 um for the two-high stack} 1445 -1318 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1170 0 0 {name=M4
W=2
L=0.15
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
C {lab_pin.sym} 1420 -1140 0 0 {name=l53 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1380 -1170 0 0 {name=l54 sig_type=std_logic lab=pll}
C {lab_pin.sym} 1420 -1200 0 0 {name=l55 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1420 -1170 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {clock pMOS on the node, opens as pll falls} 1445 -1148 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1000 0 0 {name=M5
W=1
L=0.15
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
C {lab_pin.sym} 1420 -1030 0 0 {name=l57 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1380 -1000 0 0 {name=l58 sig_type=std_logic lab=pll_b}
C {lab_pin.sym} 1420 -970 0 0 {name=l59 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1420 -1000 0 0 {name=l60 sig_type=std_logic lab=vss}
T {clock nMOS on the node} 1445 -978 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -830 0 0 {name=M6
W=1
L=0.15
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
C {lab_pin.sym} 1420 -860 0 0 {name=l61 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1380 -830 0 0 {name=l62 sig_type=std_logic lab=pll_sync}
C {lab_pin.sym} 1420 -800 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -830 0 0 {name=l64 sig_type=std_logic lab=vss}
T {data nMOS} 1445 -808 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1340 0 0 {name=M7
W=2
L=0.15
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
C {lab_pin.sym} 1820 -1310 0 0 {name=l65 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 1780 -1340 0 0 {name=l66 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1820 -1370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -1340 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {drives x9, x10 and the short wire between them} 1845 -1318 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1170 0 0 {name=M8
W=1
L=0.15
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
C {lab_pin.sym} 1820 -1200 0 0 {name=l69 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 1780 -1170 0 0 {name=l70 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1820 -1140 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -1170 0 0 {name=l72 sig_type=std_logic lab=vss}
T {half the pMOS width} 1845 -1148 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1340 0 0 {name=M9
W=0.42
L=0.15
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
C {lab_pin.sym} 2220 -1310 0 0 {name=l73 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 2180 -1340 0 0 {name=l74 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 2220 -1370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -1340 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {keeper, smallest size, clocked so it never fights the input} 2245 -1318 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1170 0 0 {name=M10
W=0.42
L=0.15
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
C {lab_pin.sym} 2220 -1140 0 0 {name=l77 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2180 -1170 0 0 {name=l78 sig_type=std_logic lab=pll_b}
C {lab_pin.sym} 2220 -1200 0 0 {name=l79 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 2220 -1170 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {keeper on while pll is high} 2245 -1148 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1000 0 0 {name=M11
W=0.42
L=0.15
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
C {lab_pin.sym} 2220 -1030 0 0 {name=l81 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2180 -1000 0 0 {name=l82 sig_type=std_logic lab=pll}
C {lab_pin.sym} 2220 -970 0 0 {name=l83 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 2220 -1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {keeper on while pll is high} 2245 -978 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -830 0 0 {name=M12
W=0.42
L=0.15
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
C {lab_pin.sym} 2220 -860 0 0 {name=l85 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 2180 -830 0 0 {name=l86 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 2220 -800 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -830 0 0 {name=l88 sig_type=std_logic lab=vss}
T {keeper, smallest size} 2245 -808 0 0 0.18 0.18 {}
T {The kit latch takes 610 to 710 ps from its gate at ss, more than the low phase of a 1 GHz clock,
so the enable is held by this latch of two stages from the falling edge.} 1000 -680 0 0 0.25 0.25 {}
T {OUTPUT} 1400 -140 0 0 0.35 0.35 {}
C {sky130_stdcells/nand2_2.sym} 1500 0 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 -20 0 0 {name=l25 sig_type=std_logic lab=pll}
C {lab_pin.sym} 1440 20 0 0 {name=l26 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 1560 0 0 0 {name=l27 sig_type=std_logic lab=pll_gated_b}
T {NAND pair keeps the pulse width within 7 ps, where an a22o cuts 12 ps} 1460 50 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 1500 200 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 180 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1440 220 0 0 {name=l29 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 1560 200 0 0 {name=l30 sig_type=std_logic lab=ref_gated_b}
T {reference side, 40 MHz} 1460 250 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_4.sym} 1800 100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 80 0 0 {name=l31 sig_type=std_logic lab=pll_gated_b}
C {lab_pin.sym} 1740 120 0 0 {name=l32 sig_type=std_logic lab=ref_gated_b}
C {lab_pin.sym} 1860 100 0 0 {name=l33 sig_type=std_logic lab=out}
T {drives the clock tree input and the output wire} 1760 150 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_1.sym} 1500 450 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 450 0 0 {name=l34 sig_type=std_logic lab=pll_on}
C {lab_pin.sym} 1540 450 0 0 {name=l35 sig_type=std_logic lab=used_pll}
T {status to the logic, keeps its wire off the latch} 1460 500 0 0 0.18 0.18 {}
