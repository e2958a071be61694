v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 1 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 1 {name=l3 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=up_raw}
C {sky130_stdcells/dfrtp_1.sym} 380 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 -20 0 1 {name=l5 sig_type=std_logic lab=div}
C {lab_pin.sym} 290 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 20 0 1 {name=l7 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 470 -20 0 0 {name=l8 sig_type=std_logic lab=dn_raw}
C {sky130_stdcells/nand2_1.sym} 760 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 700 -20 0 1 {name=l9 sig_type=std_logic lab=up_raw}
C {lab_pin.sym} 700 20 0 1 {name=l10 sig_type=std_logic lab=dn_raw}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=both_b}
C {sky130_stdcells/inv_1.sym} 1140 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 0 0 1 {name=l12 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=both}
C {sky130_fd_pr/res_high_po.sym} 1520 0 0 0 {name=R1
W=0.35
L=22.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l14 sig_type=std_logic lab=both}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=reset_rc}
C {lab_pin.sym} 1500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {high_po, about 24 kOhm: the xhigh_po model turns negative above some tens of volts and ran away at ff. 22.5 um long so that the reset pulse reaching the drawn pump stays above 0.4 ns at ff; with 10.5 um (11.4 kOhm) it read 0.50 ns at tt and 0.30 ns at ff there, and the pump's charge bent near zero error} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 sig_type=std_logic lab=reset_rc}
C {lab_pin.sym} 1900 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {20 fF} 1840 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 1 {name=l19 sig_type=std_logic lab=reset_rc}
C {lab_pin.sym} 40 300 0 0 {name=l20 sig_type=std_logic lab=reset_1}
C {sky130_stdcells/inv_1.sym} 380 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 300 0 1 {name=l21 sig_type=std_logic lab=reset_1}
C {lab_pin.sym} 420 300 0 0 {name=l22 sig_type=std_logic lab=reset_2}
C {sky130_stdcells/inv_2.sym} 760 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 300 0 1 {name=l23 sig_type=std_logic lab=reset_2}
C {lab_pin.sym} 800 300 0 0 {name=l24 sig_type=std_logic lab=clear_b}
T {drives both resets} 700 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 1 {name=l25 sig_type=std_logic lab=ref_miss}
C {lab_pin.sym} 40 600 0 0 {name=l26 sig_type=std_logic lab=miss_b}
C {sky130_stdcells/nand2_2.sym} 380 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 580 0 1 {name=l27 sig_type=std_logic lab=up_raw}
C {lab_pin.sym} 320 620 0 1 {name=l28 sig_type=std_logic lab=miss_b}
C {lab_pin.sym} 440 600 0 0 {name=l29 sig_type=std_logic lab=up_n}
C {sky130_stdcells/nand2_2.sym} 760 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 700 580 0 1 {name=l30 sig_type=std_logic lab=dn_raw}
C {lab_pin.sym} 700 620 0 1 {name=l31 sig_type=std_logic lab=miss_b}
C {lab_pin.sym} 820 600 0 0 {name=l32 sig_type=std_logic lab=dn_n}
C {sky130_stdcells/inv_4.sym} 1140 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 600 0 1 {name=l33 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 1180 600 0 0 {name=l34 sig_type=std_logic lab=up}
T {drives the PDVC and the UP gates} 1080 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1520 600 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1480 600 0 1 {name=l35 sig_type=std_logic lab=up}
C {lab_pin.sym} 1560 600 0 0 {name=l36 sig_type=std_logic lab=up_b}
C {sky130_stdcells/inv_4.sym} 1900 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 600 0 1 {name=l37 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1940 600 0 0 {name=l38 sig_type=std_logic lab=dn}
C {sky130_stdcells/inv_4.sym} 0 900 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 900 0 1 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 40 900 0 0 {name=l40 sig_type=std_logic lab=dn_b}
C {sky130_stdcells/dfrbp_1.sym} 0 1200 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 1180 0 1 {name=l155 sig_type=std_logic lab=div}
C {lab_pin.sym} -90 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 1220 0 1 {name=l157 sig_type=std_logic lab=div_late_b}
C {lab_pin.sym} 90 1180 0 0 {name=l158 sig_type=std_logic lab=div_hold}
C {lab_pin.sym} 90 1200 0 0 {name=l159 sig_type=std_logic lab=div_b}
T {set by the clock edge and cleared when the delay has run, so the delay no longer needs the clock to stay high; the divided clock is high for only 8 VCO periods, 8 ns at 1 GHz} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 1200 0 0 {name=M1
L=0.15
W=4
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
C {lab_pin.sym} 400 1230 0 0 {name=l43 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 360 1200 0 1 {name=l44 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 400 1170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1200 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {wide, so the resistor sets the delay} 320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1200 0 0 {name=R2
W=0.35
L=10.7
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 1170 0 0 {name=l47 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 760 1230 0 0 {name=l48 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 740 1200 0 1 {name=l49 sig_type=std_logic lab=vss}
T {about 79 kOhm: the clock edge reaches the flip-flop 6.9 ns late at tt (5.7 at ff, 8.1 at ss), so wide fires at a lead of 4.7 to 6.3 ns, clear of the longest locked lead (3.4 ns) by 1 ns at every corner} 700 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=M2
L=0.15
W=1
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
C {lab_pin.sym} 1160 1170 0 0 {name=l50 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 1120 1200 0 1 {name=l51 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 1160 1230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1200 0 0 {name=l53 sig_type=std_logic lab=vss}
T {fast clear, so each rising edge starts from ground} 1080 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1200 0 0 {name=M7
L=2
W=10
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
C {lab_pin.sym} 1500 1200 0 1 {name=l131 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 1540 1170 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1230 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {pMOS gate as the capacitor, 150 fF at 0 V and 130 fF near the threshold. A MIM capacitor moves with the resistor at the sign-off corners and doubled the delay's spread, while the gate oxide stays within 2 %} 1460 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1900 1200 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1840 1160 0 1 {name=l143 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 1840 1200 0 1 {name=l144 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 1840 1240 0 1 {name=l145 sig_type=std_logic lab=div_rc}
C {lab_pin.sym} 1960 1200 0 0 {name=l146 sig_type=std_logic lab=div_late_b}
T {inputs tied: the NOR trips lower on the ramp than an inverter, so the delay moves less with supply and temperature} 1840 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1500 0 1 {name=l58 sig_type=std_logic lab=div_late_b}
C {lab_pin.sym} 40 1500 0 0 {name=l59 sig_type=std_logic lab=div_late}
C {sky130_stdcells/dfrtp_1.sym} 380 1500 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 1480 0 1 {name=l60 sig_type=std_logic lab=div_late}
C {lab_pin.sym} 290 1500 0 1 {name=l61 sig_type=std_logic lab=dn_raw}
C {lab_pin.sym} 290 1520 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 1480 0 0 {name=l63 sig_type=std_logic lab=wide_dn}
T {reads the pulse when the delayed edge arrives} 320 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 0 1800 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 1780 0 1 {name=l160 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 1800 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 1820 0 1 {name=l162 sig_type=std_logic lab=ref_late_b}
C {lab_pin.sym} 90 1780 0 0 {name=l163 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 90 1800 0 0 {name=l164 sig_type=std_logic lab=ref_b}
T {as x15} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 1800 0 0 {name=M3
L=0.15
W=4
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
C {lab_pin.sym} 400 1830 0 0 {name=l66 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 360 1800 0 1 {name=l67 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 400 1770 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1800 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {wide, so the resistor sets the delay} 320 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1800 0 0 {name=R3
W=0.35
L=10.7
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 1770 0 0 {name=l70 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 760 1830 0 0 {name=l71 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 740 1800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as R2} 700 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1800 0 0 {name=M4
L=0.15
W=1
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
C {lab_pin.sym} 1160 1770 0 0 {name=l73 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 1120 1800 0 1 {name=l74 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1160 1830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {fast clear, so each rising edge starts from ground} 1080 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1800 0 0 {name=M8
L=2
W=10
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
C {lab_pin.sym} 1500 1800 0 1 {name=l135 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 1540 1770 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1830 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1800 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {as M7} 1460 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1900 1800 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1840 1760 0 1 {name=l147 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 1840 1800 0 1 {name=l148 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 1840 1840 0 1 {name=l149 sig_type=std_logic lab=ref_rc}
C {lab_pin.sym} 1960 1800 0 0 {name=l150 sig_type=std_logic lab=ref_late_b}
T {as x16} 1840 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2100 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 2100 0 1 {name=l81 sig_type=std_logic lab=ref_late_b}
C {lab_pin.sym} 40 2100 0 0 {name=l82 sig_type=std_logic lab=ref_late}
C {sky130_stdcells/dfrtp_1.sym} 380 2100 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 2080 0 1 {name=l83 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 290 2100 0 1 {name=l84 sig_type=std_logic lab=up_raw}
C {lab_pin.sym} 290 2120 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 2080 0 0 {name=l86 sig_type=std_logic lab=wide_up}
T {reads the pulse when the delayed edge arrives} 320 2150 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 2400 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2380 0 1 {name=l87 sig_type=std_logic lab=wide_dn}
C {lab_pin.sym} -60 2420 0 1 {name=l88 sig_type=std_logic lab=wide_up}
C {lab_pin.sym} 60 2400 0 0 {name=l89 sig_type=std_logic lab=wide_or}
C {sky130_stdcells/buf_2.sym} 380 2400 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 2400 0 1 {name=l90 sig_type=std_logic lab=wide_or}
C {lab_pin.sym} 420 2400 0 0 {name=l91 sig_type=std_logic lab=wide}
C {sky130_stdcells/nor2_1.sym} 0 2700 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 2680 0 1 {name=l92 sig_type=std_logic lab=up_raw}
C {lab_pin.sym} -60 2720 0 1 {name=l93 sig_type=std_logic lab=dn_raw}
C {lab_pin.sym} 60 2700 0 0 {name=l94 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8.sym} 380 2700 0 0 {name=M5
L=0.15
W=4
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
C {lab_pin.sym} 400 2730 0 0 {name=l95 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 360 2700 0 1 {name=l96 sig_type=std_logic lab=idle}
C {lab_pin.sym} 400 2670 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2700 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {wide, so the resistor sets the time} 320 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 760 2700 0 0 {name=R4
W=0.35
L=13.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 2670 0 0 {name=l99 sig_type=std_logic lab=timer_p}
C {lab_pin.sym} 760 2730 0 0 {name=l100 sig_type=std_logic lab=timer}
C {lab_pin.sym} 740 2700 0 1 {name=l101 sig_type=std_logic lab=vss}
T {about 96 kOhm: ref_miss fires at a lead of 5.5 to 7.5 ns, at least 0.8 ns after wide at each corner} 700 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2700 0 0 {name=M6
L=0.15
W=1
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
C {lab_pin.sym} 1160 2670 0 0 {name=l102 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1120 2700 0 1 {name=l103 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1160 2730 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2700 0 0 {name=l105 sig_type=std_logic lab=vss}
T {clears the timer between pulses} 1080 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2700 0 0 {name=M9
L=2
W=10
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
C {lab_pin.sym} 1500 2700 0 1 {name=l139 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1540 2670 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2730 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2700 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {as M7} 1460 2750 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1900 2700 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1840 2660 0 1 {name=l151 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1840 2700 0 1 {name=l152 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1840 2740 0 1 {name=l153 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1960 2700 0 0 {name=l154 sig_type=std_logic lab=timer_b}
T {as x16} 1840 2770 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 3000 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 3000 0 1 {name=l110 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 40 3000 0 0 {name=l111 sig_type=std_logic lab=long}
C {sky130_stdcells/dfrtp_1.sym} 380 3000 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 2980 0 1 {name=l112 sig_type=std_logic lab=long}
C {lab_pin.sym} 290 3000 0 1 {name=l113 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 290 3020 0 1 {name=l114 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 470 2980 0 0 {name=l115 sig_type=std_logic lab=ref_miss}
T {set by a long pulse while hold_en is high} 320 3050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 760 3000 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 670 2980 0 1 {name=l116 sig_type=std_logic lab=ref}
C {lab_pin.sym} 670 3000 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 3020 0 1 {name=l118 sig_type=std_logic lab=ref_miss}
C {lab_pin.sym} 850 2980 0 0 {name=l119 sig_type=std_logic lab=release}
T {clears the latch at the next reference edge} 700 3050 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1140 3000 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 3000 0 1 {name=l120 sig_type=std_logic lab=release}
C {lab_pin.sym} 1180 3000 0 0 {name=l121 sig_type=std_logic lab=release_b}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=hold_en}
C {opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {opin.sym} -400 -140 0 0 {name=p5 lab=up_b}
C {opin.sym} -400 -100 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p7 lab=dn_b}
C {opin.sym} -400 -20 0 0 {name=p8 lab=wide}
C {opin.sym} -400 20 0 0 {name=p9 lab=ref_miss}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
