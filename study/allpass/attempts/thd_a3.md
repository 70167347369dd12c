# Attempt thd_a3: DAC offset a = 3 with Iu = 1.0227e-7 A, the same IO2 at code 8

Typed out by tclsh study/allpass/thd.tcl --records from study/allpass/thd.tsv, which
tclsh study/allpass/thd.tcl a3 wrote: the allpass core with these sizes, built and
simulated on its extraction by signoff sim with the ac, thd, loop, step, recover and
powerup benches of signoff/phaser.toml at tt, slow_cold and fast_hot.

Entries of design/sizes.tcl replaced:

- cccii2 bias: a 3 unit 1.0227e-7

Rows met by the committed sizes that this attempt breaks: f0_ratio 4.605 at tt, f0_ratio 4.519 at slow_cold, f0_ratio 4.328 at fast_hot, f0_prediction 24.52 at tt, f0_prediction 24.96 at slow_cold, f0_prediction 21.84 at fast_hot.

The run reads the committed design/prediction.csv, so f0_prediction compares a changed DAC
or C with the committed prediction.

THD at 20 uA peak-to-peak, the larger of AP+ and AP- (%), with the committed sizes in brackets:

| code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 9.73 (13.44) | 12.12 (16.73) | 5.96 (8.74) |
| 1 | 6.89 (8.72) | 8.35 (10.80) | 4.11 (5.27) |
| 2 | 5.08 (6.08) | 5.93 (7.26) | 3.07 (3.64) |
| 3 | 3.84 (4.41) | 4.33 (5.05) | 2.41 (2.71) |
| 4 | 2.95 (3.27) | 3.24 (3.63) | 1.96 (2.12) |
| 5 | 2.30 (2.48) | 2.52 (2.71) | 1.65 (1.73) |
| 6 | 1.83 (1.91) | 2.09 (2.15) | 1.44 (1.48) |
| 7 | 1.50 (1.52) | 1.87 (1.88) | 1.30 (1.31) |
| 8 | 1.27 (1.27) | 1.81 (1.81) | 1.21 (1.21) |
| 9 | 1.14 (1.13) | 1.87 (1.87) | 1.15 (1.14) |
| 10 | 1.08 (1.08) | 1.97 (2.00) | 1.11 (1.10) |
| 11 | 1.07 (1.07) | 2.11 (2.16) | 1.08 (1.08) |
| 12 | 1.09 (1.10) | 2.26 (2.32) | 1.07 (1.06) |
| 13 | 1.12 (1.13) | 2.41 (2.49) | 1.06 (1.05) |
| 14 | 1.15 (1.17) | 2.56 (2.65) | 1.05 (1.04) |
| 15 | 1.19 (1.21) | 2.71 (2.80) | 1.04 (1.03) |

Codes within 2%: 6 to 15 at tt; 7 to 10 at slow_cold; 4 to 15 at fast_hot.

Rows of the run:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| thd_app | 9.7295 | 12.1221 | 5.9566 |
| thd_apn | 9.7082 | 12.0988 | 5.9391 |
| f0_ratio | 4.6048 | 4.5188 | 4.3276 |
| f0_design | 1876596.9 |  |  |
| gain_app | 0.1498 | 0.3953 | 0.2005 |
| core_supply | 84.06774212 | 70.174937637 | 97.706708817 |
| loop_hf_peak | 0.7962 | 0.7233 | 0.9228 |
| core_hf_peak | 0.5377 | 0.4212 | 0.6836 |
| core_powerup | 33.4575 | 32.1467 | 34.2606 |
