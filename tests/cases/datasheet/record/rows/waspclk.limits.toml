kind = "models"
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
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "vco_low"
figure = "vco.fmin_mhz"
max = 800
unit = "MHz"
about = "lowest output frequency"

[[spec]]
name = "pump_knee"
figure = "pump.i_4ns_ua"
max = 110
unit = "uA"
samples = 3
about = "larger of up and down current 4 ns into a pulse"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 40
unit = "us"
about = "longest lock time from sequencer release"

[[spec]]
name = "bw_base"
figure = "model.bw_base_mhz"
min = 0.7
max = 1.3
unit = "MHz"
corners = ["tt"]
reason = "the frequency plan gives the locked bandwidth at typical"
about = "open-loop unity-gain frequency at the base pump current"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -35
unit = "dBc"
about = "worst fractional spur"

[[spec]]
name = "spur_stretch"
figure = "model.spur_dbc"
max = -40
unit = "dBc"
stretch = true
about = "worst fractional spur"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 50
unit = "ps"
about = "integrated jitter from 10 kHz to 20 MHz, an estimate"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 25
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at typical"
about = "supply power at 1 GHz"

[[spec]]
name = "agree"
figure = "loop.step_error_pct"
max = 20
unit = "%"
about = "model against transistors on the response to a phase step"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow's routed result has no corner"
about = "violations left after detailed routing"
