v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 40 -400 0 0 {name=p2 lab=band3}
C {ipin.sym} 40 -380 0 0 {name=p3 lab=band2}
C {ipin.sym} 40 -360 0 0 {name=p4 lab=band1}
C {ipin.sym} 40 -340 0 0 {name=p5 lab=band0}
C {ipin.sym} 40 -320 0 0 {name=p6 lab=en}
C {opin.sym} 40 -300 0 0 {name=p7 lab=vp}
C {opin.sym} 40 -280 0 0 {name=p8 lab=vn}
C {iopin.sym} 40 -260 0 0 {name=p9 lab=ibias}
C {iopin.sym} 40 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1
W=2.5
L=1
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
C {lab_pin.sym} 220 70 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 100 0 1 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l102 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 220 100 0 0 {name=l103 sig_type=std_logic lab=vss}
T {ibias diode} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 100 0 0 {name=R2
W=1
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 70 0 0 {name=l104 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 540 130 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l106 sig_type=std_logic lab=vss}
T {degeneration, L 40 so the fixed legs' current falls with temperature} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 100 0 0 {name=M2
W=5
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 0 {name=l107 sig_type=std_logic lab=pv}
C {lab_pin.sym} 860 100 0 1 {name=l108 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 130 0 0 {name=l109 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 900 100 0 0 {name=l110 sig_type=std_logic lab=vss}
T {native follower, conducts over the whole window} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 100 0 0 {name=R1
W=0.35
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 70 0 0 {name=l111 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1220 130 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 100 0 1 {name=l113 sig_type=std_logic lab=vss}
T {same poly as the filter resistor} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 100 0 0 {name=M3
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 130 0 0 {name=l114 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1540 100 0 1 {name=l115 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1580 70 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {low Vt, 40/1 so Vsg stays near Vt: at ss, 1.71 V, -40 C the follower
holds the V-to-I gain within 10 % of mid-window up to 1.2 V} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=M4
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 130 0 0 {name=l118 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1880 100 0 1 {name=l119 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1920 70 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {copies the V-to-I current, sized as M3} 1860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 100 0 0 {name=M39
W=2
L=1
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
C {lab_pin.sym} 2260 70 0 0 {name=l122 sig_type=std_logic lab=nv}
C {lab_pin.sym} 2220 100 0 1 {name=l123 sig_type=std_logic lab=nv}
C {lab_pin.sym} 2260 130 0 0 {name=l124 sig_type=std_logic lab=nvs}
C {lab_pin.sym} 2260 100 0 0 {name=l125 sig_type=std_logic lab=vss}
T {V-to-I reference of the DAC} 2200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M5
W=6
L=0.15
nf=3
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
C {lab_pin.sym} 220 290 0 0 {name=l126 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 320 0 1 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 350 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l129 sig_type=std_logic lab=vss}
T {enable, carries the whole DAC current. At ss, 1.71 V, -40 C the legs run in triode
(vbp near 0.19 V in band 15), so its drop of 23 mV there costs leg current.
A wider switch raises the drift at ss.} 160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=M6
W=4.7
L=1
nf=2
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
C {lab_pin.sym} 560 290 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 320 0 1 {name=l131 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 350 0 0 {name=l132 sig_type=std_logic lab=ns}
C {lab_pin.sym} 560 320 0 0 {name=l133 sig_type=std_logic lab=vss}
T {base leg, 10 units} 500 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=M40
W=2.596
L=1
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
C {lab_pin.sym} 900 290 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 320 0 1 {name=l135 sig_type=std_logic lab=nv}
C {lab_pin.sym} 900 350 0 0 {name=l136 sig_type=std_logic lab=ns}
C {lab_pin.sym} 900 320 0 0 {name=l137 sig_type=std_logic lab=vss}
T {V-to-I base leg, a smaller share than the band legs} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 320 0 0 {name=M7
W=0.47
L=1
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
C {lab_pin.sym} 1240 290 0 0 {name=l138 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1200 320 0 1 {name=l139 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1240 350 0 0 {name=l140 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1240 320 0 0 {name=l141 sig_type=std_logic lab=vss}
T {band0 leg, 1 unit, 0.47 um to hold band 8 at its frequency with the longer R2} 1180 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M8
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
C {lab_pin.sym} 1580 290 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1540 320 0 1 {name=l143 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1580 350 0 0 {name=l144 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1580 320 0 0 {name=l145 sig_type=std_logic lab=vss}
T {band switch} 1520 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=M41
W=0.466
L=1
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
C {lab_pin.sym} 1920 290 0 0 {name=l146 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1880 320 0 1 {name=l147 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1920 350 0 0 {name=l148 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1920 320 0 0 {name=l149 sig_type=std_logic lab=vss}
T {V-to-I band0 leg, 0.55 of its width before R3, so Kvco holds} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=M9
W=0.94
L=1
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
C {lab_pin.sym} 2260 290 0 0 {name=l150 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 320 0 1 {name=l151 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2260 350 0 0 {name=l152 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2260 320 0 0 {name=l153 sig_type=std_logic lab=vss}
T {band1 leg, 2 units} 2200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M10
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
C {lab_pin.sym} 220 510 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 540 0 1 {name=l155 sig_type=std_logic lab=band1}
C {lab_pin.sym} 220 570 0 0 {name=l156 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 540 0 0 {name=l157 sig_type=std_logic lab=vss}
T {band switch} 160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 540 0 0 {name=M42
W=0.932
L=1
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
C {lab_pin.sym} 560 510 0 0 {name=l158 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 540 0 1 {name=l159 sig_type=std_logic lab=nv}
C {lab_pin.sym} 560 570 0 0 {name=l160 sig_type=std_logic lab=ns}
C {lab_pin.sym} 560 540 0 0 {name=l161 sig_type=std_logic lab=vss}
T {V-to-I band1 leg} 500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 540 0 0 {name=M11
W=1.88
L=1
nf=2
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
C {lab_pin.sym} 900 510 0 0 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 540 0 1 {name=l163 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 570 0 0 {name=l164 sig_type=std_logic lab=ns}
C {lab_pin.sym} 900 540 0 0 {name=l165 sig_type=std_logic lab=vss}
T {band2 leg, 4 units} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 540 0 0 {name=M12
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
C {lab_pin.sym} 1240 510 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 540 0 1 {name=l167 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1240 570 0 0 {name=l168 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1240 540 0 0 {name=l169 sig_type=std_logic lab=vss}
T {band switch} 1180 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 540 0 0 {name=M43
W=1.864
L=1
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
C {lab_pin.sym} 1580 510 0 0 {name=l170 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1540 540 0 1 {name=l171 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1580 570 0 0 {name=l172 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1580 540 0 0 {name=l173 sig_type=std_logic lab=vss}
T {V-to-I band2 leg} 1520 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=M13
W=1.88
L=1
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 510 0 0 {name=l174 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1880 540 0 1 {name=l175 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1920 570 0 0 {name=l176 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1920 540 0 0 {name=l177 sig_type=std_logic lab=vss}
T {band3 leg, 8 units} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 540 0 0 {name=M14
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
C {lab_pin.sym} 2260 510 0 0 {name=l178 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 540 0 1 {name=l179 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2260 570 0 0 {name=l180 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2260 540 0 0 {name=l181 sig_type=std_logic lab=vss}
T {band switch} 2200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M44
W=1.864
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l182 sig_type=std_logic lab=d3}
C {lab_pin.sym} 180 760 0 1 {name=l183 sig_type=std_logic lab=nv}
C {lab_pin.sym} 220 790 0 0 {name=l184 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 760 0 0 {name=l185 sig_type=std_logic lab=vss}
T {V-to-I band3 leg} 160 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 760 0 0 {name=M15
W=9
L=0.45
nf=3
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
C {lab_pin.sym} 560 790 0 0 {name=l186 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 760 0 1 {name=l187 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 730 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 760 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {replica of one load pair at a quarter of the tail current} 500 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 760 0 0 {name=M16
W=9
L=0.45
nf=3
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
C {lab_pin.sym} 900 790 0 0 {name=l190 sig_type=std_logic lab=nt}
C {lab_pin.sym} 860 760 0 1 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 730 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 760 0 0 {name=l193 sig_type=std_logic lab=vdd}
T {copies the replica current} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 760 0 0 {name=M17
W=5
L=0.5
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
C {lab_pin.sym} 1240 730 0 0 {name=l194 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1200 760 0 1 {name=l195 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1240 790 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 760 0 0 {name=l197 sig_type=std_logic lab=vss}
T {tail reference} 1180 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 760 0 0 {name=M18
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1580 730 0 0 {name=l198 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1540 760 0 1 {name=l199 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1580 790 0 0 {name=l200 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1580 760 0 0 {name=l201 sig_type=std_logic lab=vss}
T {input pair, 3x minimum length for flicker} 1520 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=M19
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1920 730 0 0 {name=l202 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1880 760 0 1 {name=l203 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1920 790 0 0 {name=l204 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1920 760 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 760 0 0 {name=M20
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 2260 730 0 0 {name=l206 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2220 760 0 1 {name=l207 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2260 790 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 760 0 0 {name=l209 sig_type=std_logic lab=vss}
T {tail, 4x the reference} 2200 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M21
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 220 1010 0 0 {name=l210 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 180 980 0 1 {name=l211 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 220 950 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {symmetric load, low level set by vbp} 160 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 980 0 0 {name=M22
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 560 1010 0 0 {name=l214 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 520 980 0 1 {name=l215 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 950 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 980 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 980 0 0 {name=M23
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 900 1010 0 0 {name=l218 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 860 980 0 1 {name=l219 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 900 950 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 980 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 980 0 0 {name=M24
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 1240 1010 0 0 {name=l222 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1200 980 0 1 {name=l223 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 950 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 980 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 980 0 0 {name=M25
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1580 950 0 0 {name=l226 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1540 980 0 1 {name=l227 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1580 1010 0 0 {name=l228 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1580 980 0 0 {name=l229 sig_type=std_logic lab=vss}
T {input pair, 3x minimum length for flicker} 1520 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=M26
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1920 950 0 0 {name=l230 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1880 980 0 1 {name=l231 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1920 1010 0 0 {name=l232 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1920 980 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 980 0 0 {name=M27
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 2260 950 0 0 {name=l234 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2220 980 0 1 {name=l235 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2260 1010 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 980 0 0 {name=l237 sig_type=std_logic lab=vss}
T {tail, 4x the reference} 2200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M28
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 220 1230 0 0 {name=l238 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 180 1200 0 1 {name=l239 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 220 1170 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l241 sig_type=std_logic lab=vdd}
T {symmetric load, low level set by vbp} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1200 0 0 {name=M29
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 560 1230 0 0 {name=l242 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 520 1200 0 1 {name=l243 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 1170 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1200 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1200 0 0 {name=M30
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 900 1230 0 0 {name=l246 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 860 1200 0 1 {name=l247 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 900 1170 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1200 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1200 0 0 {name=M31
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 1240 1230 0 0 {name=l250 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1200 1200 0 1 {name=l251 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 1170 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=M32
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1580 1170 0 0 {name=l254 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1540 1200 0 1 {name=l255 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1580 1230 0 0 {name=l256 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1580 1200 0 0 {name=l257 sig_type=std_logic lab=vss}
T {input pair, 3x minimum length for flicker} 1520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=M33
W=12
L=0.45
nf=4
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
C {lab_pin.sym} 1920 1170 0 0 {name=l258 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1880 1200 0 1 {name=l259 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1920 1230 0 0 {name=l260 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1920 1200 0 0 {name=l261 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=M34
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 2260 1170 0 0 {name=l262 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2220 1200 0 1 {name=l263 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2260 1230 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1200 0 0 {name=l265 sig_type=std_logic lab=vss}
T {tail, 4x the reference} 2200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=M35
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 220 1450 0 0 {name=l266 sig_type=std_logic lab=vn}
C {lab_pin.sym} 180 1420 0 1 {name=l267 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 1390 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {symmetric load, low level set by vbp} 160 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1420 0 0 {name=M36
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 560 1450 0 0 {name=l270 sig_type=std_logic lab=vn}
C {lab_pin.sym} 520 1420 0 1 {name=l271 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 560 1390 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1420 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1420 0 0 {name=M37
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 900 1450 0 0 {name=l274 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 1420 0 1 {name=l275 sig_type=std_logic lab=vp}
C {lab_pin.sym} 900 1390 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1420 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1420 0 0 {name=M38
W=18
L=0.45
nf=6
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
C {lab_pin.sym} 1240 1450 0 0 {name=l278 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1200 1420 0 1 {name=l279 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 1390 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1420 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1560 1420 0 0 {name=R3
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 1390 0 0 {name=l282 sig_type=std_logic lab=nvs}
C {lab_pin.sym} 1560 1450 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1420 0 1 {name=l284 sig_type=std_logic lab=vss}
T {V-to-I degeneration, L 12 takes back the follower's rise with temperature} 1520 1470 0 0 0.2 0.2 {}
