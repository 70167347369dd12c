# windows of the mismatch rows, copied from signoff/phaser.toml for tests/yield.test
[[spec]]
name = "mc_gain_app"
min = -0.5
max = 0.5

[[spec]]
name = "mc_gain_apn"
min = -0.5
max = 0.5

[[spec]]
name = "mc_phase_app"
min = 84
max = 96

[[spec]]
name = "mc_phase_apn"
min = -96
max = -84
