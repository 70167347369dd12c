# Attempt thd_g2-1: CCCII2's g2 output of 2 units and g3 output of 16 (g2 = 1, g3 = 8), C doubled to keep f0

Typed out by tclsh study/allpass/thd.tcl --records from study/allpass/thd.tsv, which
tclsh study/allpass/thd.tcl g2-1 wrote: the allpass core with these sizes, built and
simulated on its extraction by signoff sim with the ac, thd, loop, step, recover and
powerup benches of signoff/phaser.toml at tt, slow_cold and fast_hot.

Entries of design/sizes.tcl replaced:

- cccii2 units: xstage 4 input 2 zp1 2 zp2 16 zn 0 turn 0 follower 4
- allpass capacitance: 11.8e-12

Rows met by the committed sizes that this attempt breaks: gain_app 0.9187 at tt, gain_app 1.376 at fast_hot, gain_apn 0.9197 at tt, gain_apn 1.393 at fast_hot, core_hf_peak 1.419 at tt, core_hf_peak 1.076 at slow_cold, core_hf_peak 1.121 at fast_hot, loop_recovery_cap 244.1 at fast_hot, loop_recovery_iin 376.2 at fast_hot, core_powerup 890.8 at tt, core_powerup 896 at slow_cold, core_release 749.6 at tt, core_release 860.9 at fast_hot, gain_codes 1.388 at tt, core_supply 113.4 at tt, core_supply 132.9 at fast_hot.

The run reads the committed design/prediction.csv, so f0_prediction compares a changed DAC
or C with the committed prediction.

THD at 20 uA peak-to-peak, the larger of AP+ and AP- (%), with the committed sizes in brackets:

| code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 5.85 (13.44) | 7.78 (16.73) | 3.56 (8.74) |
| 1 | 3.73 (8.72) | 4.57 (10.80) | 2.28 (5.27) |
| 2 | 2.55 (6.08) | 2.91 (7.26) | 1.71 (3.64) |
| 3 | 1.82 (4.41) | 1.93 (5.05) | 1.40 (2.71) |
| 4 | 1.34 (3.27) | 1.33 (3.63) | 1.20 (2.12) |
| 5 | 1.03 (2.48) | 0.98 (2.71) | 1.08 (1.73) |
| 6 | 0.84 (1.91) | 0.82 (2.15) | 1.00 (1.48) |
| 7 | 0.73 (1.52) | 0.79 (1.88) | 0.96 (1.31) |
| 8 | 0.68 (1.27) | 0.84 (1.81) | 0.93 (1.21) |
| 9 | 0.67 (1.13) | 0.92 (1.87) | 0.91 (1.14) |
| 10 | 0.68 (1.08) | 1.01 (2.00) | 0.90 (1.10) |
| 11 | 0.70 (1.07) | 1.11 (2.16) | 0.89 (1.08) |
| 12 | 0.72 (1.10) | 1.20 (2.32) | 0.88 (1.06) |
| 13 | 0.75 (1.13) | 1.28 (2.49) | 0.87 (1.05) |
| 14 | 0.77 (1.17) | 1.37 (2.65) | 0.87 (1.04) |
| 15 | 0.79 (1.21) | 1.45 (2.80) | 0.87 (1.03) |

Codes within 2%: 3 to 15 at tt; 3 to 15 at slow_cold; 2 to 15 at fast_hot.

Rows of the run:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| thd_app | 5.8453 | 7.7793 | 3.5603 |
| thd_apn | 5.8123 | 7.7485 | 3.536 |
| f0_ratio | 6.2238 | 6.114 | 5.7592 |
| f0_design | 1931896.2 |  |  |
| gain_app | 0.9187 | 0.4247 | 1.3757 |
| core_supply | 113.35820924 | 93.598268526 | 132.92201245 |
| loop_hf_peak |  |  |  |
| core_hf_peak | 1.4192 | 1.0759 | 1.1213 |
| core_powerup | 890.828 | 896.012 | 48.0437 |
