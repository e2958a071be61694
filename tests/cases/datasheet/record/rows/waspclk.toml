include = "tests/cases/datasheet/waspclk.limits.toml"

[[spec]]
name = "vco_drift"
figure = "vco.temp_drift_pct"
max = 3
unit = "%"
about = "frequency change of band 8 from -40 to 125 C"
