# Attempt q8: CCCII2's input branch at Iq/8: X stage of 8 units at half IO2, loop halves halved

Typed out by tclsh study/allpass/attempts.tcl from study/allpass/lead.tsv, which
tclsh study/allpass/lead.tcl q8 wrote: the allpass core with these sizes and the
committed lead, built and simulated on its extraction (ac bench at every crossing of
study/allpass/crossings.toml; thd and loop benches of signoff/phaser.toml at
tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii2 units xstage: 8
- cccii2 units follower: 8
- cccii2 groups nloop: 0.5 0.5 1
- cccii2 groups ploop: 6.25 0.2 1
- cccii2 bias unit: 5.62485e-8
- allpass lead: 32.5 0.6 8

Rows met by the committed sizes that this attempt breaks: The gain deviation at code 8 about its own f0 rises to 0.59, 0.66 and 0.63 dB at tt, slow_cold and fast_hot (gain_app and gain_apn, at most 0.5 dB), and thd_app reaches 2.06% at slow_cold against at most 2%.

Gain deviation about each code's own f0 (dB) at the crossings that are the lock corners;
gain_codes is the larger size of the least and greatest:

| corner | code 8, AP+ | code 8, AP- | least over codes | greatest over codes |
|---|---|---|---|---|
| tt | +0.59 | +0.59 | +0.42 | +0.75 |
| slow_cold | +0.65 | +0.66 | +0.48 | +0.82 |
| fast_hot | +0.63 | +0.61 | -0.36 | +0.83 |

Rows of the lock benches:

| row | corner | value |
|---|---|---|
| thd_app | tt | 1.2925 |
| thd_apn | tt | 1.2372 |
| thd_app_80 | tt | 11.0536 |
| thd_apn_80 | tt | 10.7446 |
| loop_hf_peak | tt | 0.8875 |
| loop_recovery_cap | tt | 3.7526986299 |
| loop_recovery_iin | tt | 3.2566311551 |
| thd_app | slow_cold | 2.0594 |
| thd_apn | slow_cold | 2.0315 |
| thd_app_80 | slow_cold | 17.5617 |
| thd_apn_80 | slow_cold | 17.803 |
| loop_hf_peak | slow_cold | 0.8113 |
| loop_recovery_cap | slow_cold | 5.6569445666 |
| loop_recovery_iin | slow_cold | 5.8304096269 |
| thd_app | fast_hot | 1.2837 |
| thd_apn | fast_hot | 1.2559 |
| thd_app_80 | fast_hot | 8.4427 |
| thd_apn_80 | fast_hot | 8.2214 |
| loop_hf_peak | fast_hot | 0.9828 |
| loop_recovery_cap | fast_hot | 3.0564810643 |
| loop_recovery_iin | fast_hot | 2.3320445632 |
