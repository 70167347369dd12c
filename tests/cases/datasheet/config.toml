include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "allpass"
layout = "build/layout/allpass.gds"

[[bench]]
name = "ac"
deck = "build/benches/tb_ac.spice"

[[bench]]
name = "mc"
deck = "build/benches/tb_mc.spice"

[[bench]]
name = "powerup"
deck = "build/benches/tb_powerup.spice"

[[spec]]
name = "area"
figure = "allpass.area_um2"
max = 12000
unit = "um2"

[[spec]]
name = "spread"
figure = "mc.gain_db"
samples = 30
statistic = "3sigma"
min = -0.5
max = 0.5
unit = "dB"
out_of_reach = ["study/allpass/attempts/q8.md"]

[[spec]]
name = "settle"
figure = "powerup.offset_mv"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]
max = 100
unit = "mV"
