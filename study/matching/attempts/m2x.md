# Attempt m2x: mirror units of one 2.8/0.7 finger

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl m2x wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups pmirror: 2.8 0.7 1
- cccii1 groups nmirror: 2.8 0.7 1
- cccii2 groups pmirror: 2.8 0.7 1
- cccii2 groups nmirror: 2.8 0.7 1

Rows met by the committed sizes that this attempt breaks: loop_hf_peak rises to 2.55, 3.45 and 1.59 dB against at most 1 dB.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.08831543765470379 |
| mc_gain_app | tt, 3sigma of 30 samples | -2.715803385870156 |
| mc_gain_app | tt, 3sigma of 30 samples | 3.1565967192034896 |
| mc_gain_apn | tt, 3sigma of 30 samples | -1.8498964098308819 |
| mc_gain_apn | tt, 3sigma of 30 samples | 3.109816409830882 |
| mc_phase_app | tt, 3sigma of 30 samples | 72.68877446994372 |
| mc_phase_app | tt, 3sigma of 30 samples | 103.73862553005628 |
| mc_phase_apn | tt, 3sigma of 30 samples | -106.01225882462585 |
| mc_phase_apn | tt, 3sigma of 30 samples | -75.01967450870747 |
| gain_app | tt | 0.7432 |
| gain_app | slow_cold | 0.5899 |
| gain_app | fast_hot | 1.0306 |
| gain_apn | tt | 0.8281 |
| gain_apn | slow_cold | 0.6939 |
| gain_apn | fast_hot | 1.0536 |
| phase_app | tt | 87.674 |
| phase_app | slow_cold | 87.223 |
| phase_app | fast_hot | 88.625 |
| phase_apn | tt | -91.102 |
| phase_apn | slow_cold | -91.635 |
| phase_apn | fast_hot | -90.021 |
| f0_ratio | tt | 6.195 |
| f0_ratio | slow_cold | 6.0721 |
| f0_ratio | fast_hot | 5.7911 |
| f0_monotonic | tt | 1.0503 |
| f0_monotonic | slow_cold | 1.0418 |
| f0_monotonic | fast_hot | 1.0483 |
| f0_prediction | tt | 5.77 |
| f0_prediction | slow_cold | 9.804 |
| f0_prediction | fast_hot | 3.631 |
| f0_design | tt | 1904701.3 |
| thd_app | tt | 1.0842 |
| thd_app | slow_cold | 1.9978 |
| thd_app | fast_hot | 0.7807 |
| thd_apn | tt | 1.0174 |
| thd_apn | slow_cold | 1.935 |
| thd_apn | fast_hot | 0.7252 |
| thd_app_80 | tt | 10.3231 |
| thd_app_80 | slow_cold | 19.4007 |
| thd_app_80 | fast_hot | 7.7198 |
| thd_apn_80 | tt | 10.0382 |
| thd_apn_80 | slow_cold | 19.6938 |
| thd_apn_80 | fast_hot | 7.5064 |
| step_settle | tt | 0.1209 |
| step_settle | slow_cold | 0.938 |
| step_settle | fast_hot | 0.0704 |
| loop_hf_peak | tt | 2.5517 |
| loop_hf_peak | slow_cold | 3.4487 |
| loop_hf_peak | fast_hot | 1.5926 |
| loop_recovery_cap | tt | 3.0494180395 |
| loop_recovery_cap | slow_cold | 5.0475239899 |
| loop_recovery_cap | fast_hot | 1.8468020343 |
| loop_recovery_iin | tt | 2.2565174913 |
| loop_recovery_iin | slow_cold | 4.9503322747 |
| loop_recovery_iin | fast_hot | 5.9217599789 |
| core_supply | tt | 85.720624911 |
| core_supply | slow_cold | 71.513108282 |
| core_supply | fast_hot | 99.534140641 |
| yield_all | tt, samples inside all four mismatch rows | 0/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 20/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 22/30 |
