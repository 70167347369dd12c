# Attempt src2: CCCII2's input-branch source twice as wide (8/0.5 fingers)

Typed out by tclsh study/allpass/attempts.tcl from study/allpass/lead.tsv, which
tclsh study/allpass/lead.tcl src2 wrote: the allpass core with these sizes and the
committed lead, built and simulated on its extraction (ac bench at every crossing of
study/allpass/crossings.toml; thd and loop benches of signoff/phaser.toml at
tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii2 groups source: 8 0.5 2

Rows met by the committed sizes that this attempt breaks: None at the lock corners. The crossing ss, 1.71 V, 125 C with R and C low leaves the window at +0.52 dB (+0.46 dB with the committed sizes).

Gain deviation about each code's own f0 (dB) at the crossings that are the lock corners;
gain_codes is the larger size of the least and greatest:

| corner | code 8, AP+ | code 8, AP- | least over codes | greatest over codes |
|---|---|---|---|---|
| tt | +0.31 | +0.33 | -0.13 | +0.59 |
| slow_cold | +0.39 | +0.40 | -0.73 | +0.55 |
| fast_hot | +0.34 | +0.34 | -0.67 | +0.66 |

Rows of the lock benches:

| row | corner | value |
|---|---|---|
| thd_app | tt | 1.0022 |
| thd_apn | tt | 0.9542 |
| thd_app_80 | tt | 9.8654 |
| thd_apn_80 | tt | 9.6396 |
| loop_hf_peak | tt | 0.8198 |
| loop_recovery_cap | tt | 3.9785417328 |
| loop_recovery_iin | tt | 10.226892409 |
| thd_app | slow_cold | 1.69 |
| thd_apn | slow_cold | 1.6647 |
| thd_app_80 | slow_cold | 14.0994 |
| thd_apn_80 | slow_cold | 14.3 |
| loop_hf_peak | slow_cold | 0.6151 |
| loop_recovery_cap | slow_cold | 6.0136855822 |
| loop_recovery_iin | slow_cold | 2.6752907966 |
| thd_app | fast_hot | 0.8828 |
| thd_apn | fast_hot | 0.859 |
| thd_app_80 | fast_hot | 7.383 |
| thd_apn_80 | fast_hot | 7.2553 |
| loop_hf_peak | fast_hot | 0.8866 |
| loop_recovery_cap | fast_hot | 0.99177633108 |
| loop_recovery_iin | fast_hot | 19.152349941 |
