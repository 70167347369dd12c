# Attempt m4f: mirror units of four 1.4/0.35 fingers

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl m4f wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups pmirror: 1.4 0.35 4
- cccii1 groups nmirror: 1.4 0.35 4
- cccii2 groups pmirror: 1.4 0.35 4
- cccii2 groups nmirror: 1.4 0.35 4

Rows met by the committed sizes that this attempt breaks: loop_hf_peak reaches 9.32 dB at slow_cold and the core draws 102.8 uA at fast_hot.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.14823070661406995 |
| mc_gain_app | tt, 3sigma of 30 samples | -3.7218760542720046 |
| mc_gain_app | tt, 3sigma of 30 samples | 5.273856054272005 |
| mc_gain_apn | tt, 3sigma of 30 samples | -2.544446429871731 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.021706429871731 |
| mc_phase_app | tt, 3sigma of 30 samples | 63.65317718211827 |
| mc_phase_app | tt, 3sigma of 30 samples | 116.35802281788173 |
| mc_phase_apn | tt, 3sigma of 30 samples | -115.21270428395724 |
| mc_phase_apn | tt, 3sigma of 30 samples | -62.56189571604279 |
| gain_app | tt | 1.1109 |
| gain_app | slow_cold | 0.8549 |
| gain_app | fast_hot | 1.4869 |
| gain_apn | tt | 1.1784 |
| gain_apn | slow_cold | 0.9265 |
| gain_apn | fast_hot | 1.5437 |
| phase_app | tt | 89.589 |
| phase_app | slow_cold | 89.214 |
| phase_app | fast_hot | 90.342 |
| phase_apn | tt | -89.259 |
| phase_apn | slow_cold | -89.706 |
| phase_apn | fast_hot | -88.385 |
| f0_ratio | tt | 6.3606 |
| f0_ratio | slow_cold | 6.2275 |
| f0_ratio | fast_hot | 5.8706 |
| f0_monotonic | tt | 1.0519 |
| f0_monotonic | slow_cold | 1.0436 |
| f0_monotonic | fast_hot | 1.0498 |
| f0_prediction | tt | 1.347 |
| f0_prediction | slow_cold | 4.929 |
| f0_prediction | fast_hot | 0.761 |
| f0_design | tt | 1966984.3 |
| thd_app | tt | 1.08 |
| thd_app | slow_cold | 1.624 |
| thd_app | fast_hot | 0.7955 |
| thd_apn | tt | 1.0237 |
| thd_apn | slow_cold | 1.5912 |
| thd_apn | fast_hot | 0.7565 |
| thd_app_80 | tt | 10.496 |
| thd_app_80 | slow_cold | 12.5074 |
| thd_app_80 | fast_hot | 8.2273 |
| thd_apn_80 | tt | 10.28 |
| thd_apn_80 | slow_cold | 12.4895 |
| thd_apn_80 | fast_hot | 8.0552 |
| step_settle | tt | 0.0625 |
| step_settle | slow_cold | 0.1567 |
| step_settle | fast_hot | 0.0444 |
| loop_hf_peak | tt | 1.5856 |
| loop_hf_peak | slow_cold | 9.3156 |
| loop_hf_peak | fast_hot | 1.3167 |
| loop_recovery_cap | tt | 3.6159556578 |
| loop_recovery_cap | slow_cold | 5.7738774834 |
| loop_recovery_cap | fast_hot | 2.6550078892 |
| loop_recovery_iin | tt | 2.9140299458 |
| loop_recovery_iin | slow_cold | 5.6434711485 |
| loop_recovery_iin | fast_hot | 4.461735615 |
| core_supply | tt | 87.902345552 |
| core_supply | slow_cold | 73.167320716 |
| core_supply | fast_hot | 102.80501849 |
| yield_all | tt, samples inside all four mismatch rows | 0/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 0/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 15/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 14/30 |
