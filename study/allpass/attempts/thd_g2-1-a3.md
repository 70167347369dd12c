# Attempt thd_g2-1-a3: both: g2 = 1, g3 = 8 and C doubled, with a = 3

Typed out by tclsh study/allpass/thd.tcl --records from study/allpass/thd.tsv, which
tclsh study/allpass/thd.tcl g2-1-a3 wrote: the allpass core with these sizes, built and
simulated on its extraction by signoff sim with the ac, thd, loop, step, recover and
powerup benches of signoff/phaser.toml at tt, slow_cold and fast_hot.

Entries of design/sizes.tcl replaced:

- cccii2 units: xstage 4 input 2 zp1 2 zp2 16 zn 0 turn 0 follower 4
- allpass capacitance: 11.8e-12
- cccii2 bias: a 3 unit 1.0227e-7

Rows met by the committed sizes that this attempt breaks: gain_app 0.9187 at tt, gain_app 1.376 at fast_hot, gain_apn 0.9197 at tt, gain_apn 1.393 at fast_hot, f0_ratio 4.605 at tt, f0_ratio 4.518 at slow_cold, f0_ratio 4.309 at fast_hot, f0_prediction 26.67 at tt, f0_prediction 26.75 at slow_cold, f0_prediction 25.16 at fast_hot, core_hf_peak 1.631 at tt, core_hf_peak 1.085 at slow_cold, core_hf_peak 1.659 at fast_hot, loop_recovery_cap 242.7 at fast_hot, loop_recovery_iin 375.4 at fast_hot, core_powerup 890.8 at tt, core_powerup 896.2 at slow_cold, core_release 890.8 at tt, core_release 896 at slow_cold, core_release 860.7 at fast_hot, gain_codes 1.321 at tt, core_supply 110.7 at tt, core_supply 129.9 at fast_hot.

The run reads the committed design/prediction.csv, so f0_prediction compares a changed DAC
or C with the committed prediction.

THD at 20 uA peak-to-peak, the larger of AP+ and AP- (%), with the committed sizes in brackets:

| code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 4.18 (13.44) | 5.23 (16.73) | 2.51 (8.74) |
| 1 | 2.92 (8.72) | 3.41 (10.80) | 1.88 (5.27) |
| 2 | 2.12 (6.08) | 2.32 (7.26) | 1.52 (3.64) |
| 3 | 1.58 (4.41) | 1.62 (5.05) | 1.29 (2.71) |
| 4 | 1.21 (3.27) | 1.18 (3.63) | 1.15 (2.12) |
| 5 | 0.97 (2.48) | 0.92 (2.71) | 1.05 (1.73) |
| 6 | 0.81 (1.91) | 0.81 (2.15) | 0.99 (1.48) |
| 7 | 0.72 (1.52) | 0.80 (1.88) | 0.95 (1.31) |
| 8 | 0.68 (1.27) | 0.84 (1.81) | 0.93 (1.21) |
| 9 | 0.67 (1.13) | 0.92 (1.87) | 0.92 (1.14) |
| 10 | 0.68 (1.08) | 1.00 (2.00) | 0.90 (1.10) |
| 11 | 0.69 (1.07) | 1.08 (2.16) | 0.89 (1.08) |
| 12 | 0.71 (1.10) | 1.16 (2.32) | 0.88 (1.06) |
| 13 | 0.74 (1.13) | 1.24 (2.49) | 0.88 (1.05) |
| 14 | 0.76 (1.17) | 1.32 (2.65) | 0.87 (1.04) |
| 15 | 0.78 (1.21) | 1.40 (2.80) | 0.87 (1.03) |

Codes within 2%: 3 to 15 at tt; 3 to 15 at slow_cold; 1 to 15 at fast_hot.

Rows of the run:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| thd_app | 4.1775 | 5.229 | 2.5138 |
| thd_apn | 4.1391 | 5.1901 | 2.4834 |
| f0_ratio | 4.605 | 4.5184 | 4.3091 |
| f0_design | 1931896.2 |  |  |
| gain_app | 0.9187 | 0.4247 | 1.3757 |
| core_supply | 110.74576298 | 91.515185917 | 129.91517865 |
| loop_hf_peak |  |  |  |
| core_hf_peak | 1.6311 | 1.0853 | 1.659 |
| core_powerup | 890.831 | 896.209 | 46.9904 |
