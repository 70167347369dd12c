# Attempt loopl2: as drawn, with CCCII2's loop pair twice as long, for its Iq/IO ratio

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl loopl2 wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii2 groups nloop: 1 1 1
- cccii2 groups ploop: 6.25 0.4 2

Rows met by the committed sizes that this attempt breaks: At slow_cold f0_ratio falls to 2.84 against at least 5, f0_prediction reaches 131% and thd_app 17.5%; thd_app reaches 3.00% at tt and loop_hf_peak 1.08 dB at fast_hot.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.09451833374575719 |
| mc_gain_app | tt, 3sigma of 30 samples | -2.87745217649093 |
| mc_gain_app | tt, 3sigma of 30 samples | 4.767052176490931 |
| mc_gain_apn | tt, 3sigma of 30 samples | -2.9893690546703313 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.369909054670331 |
| mc_phase_app | tt, 3sigma of 30 samples | 70.80014833460629 |
| mc_phase_app | tt, 3sigma of 30 samples | 104.53678499872706 |
| mc_phase_apn | tt, 3sigma of 30 samples | -108.48032185602302 |
| mc_phase_apn | tt, 3sigma of 30 samples | -74.79301147731032 |
| gain_app | tt | 1.125 |
| gain_app | slow_cold | 3.662 |
| gain_app | fast_hot | 1.3559 |
| gain_apn | tt | 1.1367 |
| gain_apn | slow_cold | 3.6467 |
| gain_apn | fast_hot | 1.351 |
| phase_app | tt | 88.362 |
| phase_app | slow_cold | 62.84 |
| phase_app | fast_hot | 89.531 |
| phase_apn | tt | -90.94 |
| phase_apn | slow_cold | -116.521 |
| phase_apn | fast_hot | -89.694 |
| f0_ratio | tt | 5.9245 |
| f0_ratio | slow_cold | 2.839 |
| f0_ratio | fast_hot | 5.7665 |
| f0_monotonic | tt | 1.0473 |
| f0_monotonic | slow_cold | 1.0063 |
| f0_monotonic | fast_hot | 1.0473 |
| f0_prediction | tt | 6.574 |
| f0_prediction | slow_cold | 131.183 |
| f0_prediction | fast_hot | 2.869 |
| f0_design | tt | 1926257.0 |
| thd_app | tt | 2.9978 |
| thd_app | slow_cold | 17.4932 |
| thd_app | fast_hot | 3.1198 |
| thd_apn | tt | 2.9989 |
| thd_apn | slow_cold | 17.4291 |
| thd_apn | fast_hot | 3.1318 |
| thd_app_80 | tt | 13.2512 |
| thd_app_80 | slow_cold | 41.6969 |
| thd_app_80 | fast_hot | 12.9149 |
| thd_apn_80 | tt | 13.1865 |
| thd_apn_80 | slow_cold | 41.4138 |
| thd_apn_80 | fast_hot | 12.9001 |
| step_settle | tt | 0.0757 |
| step_settle | slow_cold | 0.0801 |
| step_settle | fast_hot | 0.0179 |
| loop_hf_peak | tt | 0.7961 |
| loop_hf_peak | slow_cold | 0.4352 |
| loop_hf_peak | fast_hot | 1.0849 |
| loop_recovery_cap | tt | 2.3866677381 |
| loop_recovery_cap | slow_cold | 11.557411901 |
| loop_recovery_cap | fast_hot | 2.2285715012 |
| loop_recovery_iin | tt | 4.2290546072 |
| loop_recovery_iin | slow_cold | 34.35775442 |
| loop_recovery_iin | fast_hot | 2.5620806991 |
| core_supply | tt | 87.13914082 |
| core_supply | slow_cold | 70.046880008 |
| core_supply | fast_hot | 99.364656217 |
| yield_all | tt, samples inside all four mismatch rows | 0/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 0/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 21/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 21/30 |
