# Corners and rows of the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.89
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "ac.gain_db"
max = 0.5
unit = "dB"

[[spec]]
name = "ratio"
figure = "ac.ratio"
min = 5
unit = "x"

[[spec]]
name = "phase"
figure = "ac.phase_deg"
min = 84
max = 96
unit = "deg"

[[spec]]
name = "design"
figure = "ac.f0_hz"
min = 1.8e6
max = 2.2e6
unit = "Hz"
corners = ["tt"]
reason = "set at the typical corner"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 120
unit = "uA"
