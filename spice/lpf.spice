.subckt lpf vctrl vint preset1 preset0 join vdd vss

* FILTER
* R is the same high_po poly as the VCO's V-to-I resistor, so R times Kvco holds over the sheet corners.
* 8.2 kOhm at typical: the pump's charge gain is 75 uA, not 100, and the boost's share into vctrl
* needs the proportional path this large to keep the boosted zero below the crossover.
XR1 vctrl vint vss sky130_fd_pr__res_high_po w=1.41 l=34.4 mult=1 m=1
* C1 is 200 pF, because the boost enters here and adds only integral gain.
* At 125 pF the boosted zero sat on the crossover and the margin fell under 30 deg at the low corner.
XC1 vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8 mult=111 m=111
* C2 is sized for 4 pF at the low MIM corner, where the kit gives 1.78 fF/um2 and widens each side by
* 0.055 um only. It comes to 4.05 pF there and 4.59 pF at typical.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 mult=3 m=3

* JOIN
* Closed while the PFD's missing-edge latch is set, so the one held pulse after a missing
* reference edge shares onto C1 before the flag and holdover starts from a settled filter.
Xjoin vctrl vint join vdd vss lpf_pass

* PRESET DECODE
XM1 preset1_b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XM2 preset1_b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XM3 preset0_b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XM4 preset0_b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
Xbottom sel_bottom preset1 preset0_b vdd vss lpf_nor2
Xmiddle sel_middle preset1_b preset0 vdd vss lpf_nor2
Xtop sel_top preset1_b preset0_b vdd vss lpf_nor2
Xhold hold_b preset1 preset0 vdd vss lpf_nor2

* TAP DIVIDER
* The taps are fractions of vdd that give 0.45, 0.85 and 1.25 V at 1.71 V, the low end of the supply.
* The foot switch opens the string while the preset is released.
XR2 vdd tap_top vss sky130_fd_pr__res_high_po w=1 l=15.38 mult=1 m=1
XR3 tap_top tap_middle vss sky130_fd_pr__res_high_po w=1 l=13.23 mult=1 m=1
XR4 tap_middle tap_bottom vss sky130_fd_pr__res_high_po w=1 l=13.23 mult=1 m=1
XR5 tap_bottom foot vss sky130_fd_pr__res_high_po w=1 l=15.02 mult=1 m=1
XM5 foot hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XM6 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XM7 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* TAP SELECT
Xsw_bottom tap_bottom preset sel_bottom vdd vss lpf_pass
Xsw_middle tap_middle preset sel_middle vdd vss lpf_pass
Xsw_top tap_top preset sel_top vdd vss lpf_pass

* SWITCHES TO THE FILTER
Xsw_vctrl preset vctrl hold vdd vss lpf_pass
Xsw_vint preset vint hold vdd vss lpf_pass

.ends lpf

.subckt lpf_nor2 y a b vdd vss
XM1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XM2 y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XM3 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XM4 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends lpf_nor2

* transmission gate, closed while on is high
.subckt lpf_pass a b on vdd vss
XM1 on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XM2 on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XM3 a on b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XM4 a on_b b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
.ends lpf_pass
