kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "drawn_boost"
figure = "pdvc_pump.i_10ns_ua"
min = 400
unit = "uA"
cell = "pdvc_pump"
about = "smaller of up and down current 10 ns into a pulse, extracted"
