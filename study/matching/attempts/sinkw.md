# Attempt sinkw: as drawn, with the input-branch sink fingers and so their bias replicas twice as wide

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl sinkw wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups sink: 4 0.5 2
- cccii2 groups sink: 4 0.5 2

Rows met by the committed sizes that this attempt breaks: The core draws 101.3 uA at fast_hot against at most 100 uA.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.11939912904093733 |
| mc_gain_app | tt, 3sigma of 30 samples | -3.9565651711137315 |
| mc_gain_app | tt, 3sigma of 30 samples | 4.995211837780398 |
| mc_gain_apn | tt, 3sigma of 30 samples | -4.135090335845126 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.864070335845126 |
| mc_phase_app | tt, 3sigma of 30 samples | 67.19679741665746 |
| mc_phase_app | tt, 3sigma of 30 samples | 110.28386925000922 |
| mc_phase_apn | tt, 3sigma of 30 samples | -112.09695318945762 |
| mc_phase_apn | tt, 3sigma of 30 samples | -69.02251347720903 |
| gain_app | tt | 0.8593 |
| gain_app | slow_cold | 0.6725 |
| gain_app | fast_hot | 1.133 |
| gain_apn | tt | 0.8751 |
| gain_apn | slow_cold | 0.6931 |
| gain_apn | fast_hot | 1.1386 |
| phase_app | tt | 88.702 |
| phase_app | slow_cold | 88.099 |
| phase_app | fast_hot | 90.052 |
| phase_apn | tt | -90.593 |
| phase_apn | slow_cold | -91.244 |
| phase_apn | fast_hot | -89.169 |
| f0_ratio | tt | 6.2758 |
| f0_ratio | slow_cold | 6.1979 |
| f0_ratio | fast_hot | 5.8697 |
| f0_monotonic | tt | 1.0513 |
| f0_monotonic | slow_cold | 1.0437 |
| f0_monotonic | fast_hot | 1.0492 |
| f0_prediction | tt | 3.328 |
| f0_prediction | slow_cold | 7.013 |
| f0_prediction | fast_hot | 1.024 |
| f0_design | tt | 1937327.0 |
| thd_app | tt | 1.0167 |
| thd_app | slow_cold | 1.7638 |
| thd_app | fast_hot | 0.7069 |
| thd_apn | tt | 0.9711 |
| thd_apn | slow_cold | 1.7397 |
| thd_apn | fast_hot | 0.6787 |
| thd_app_80 | tt | 9.9102 |
| thd_app_80 | slow_cold | 15.2783 |
| thd_app_80 | fast_hot | 7.3138 |
| thd_apn_80 | tt | 9.6901 |
| thd_apn_80 | slow_cold | 15.4595 |
| thd_apn_80 | fast_hot | 7.2049 |
| step_settle | tt | 0.0622 |
| step_settle | slow_cold | 0.143 |
| step_settle | fast_hot | 0.0193 |
| loop_hf_peak | tt | 0.8294 |
| loop_hf_peak | slow_cold | 0.7813 |
| loop_hf_peak | fast_hot | 0.9924 |
| loop_recovery_cap | tt | 3.8845935653 |
| loop_recovery_cap | slow_cold | 5.8474962804 |
| loop_recovery_cap | fast_hot | 1.454449141 |
| loop_recovery_iin | tt | 3.0207262988 |
| loop_recovery_iin | slow_cold | 5.4510404066 |
| loop_recovery_iin | fast_hot | 5.5003181068 |
| core_supply | tt | 86.527820198 |
| core_supply | slow_cold | 72.069955314 |
| core_supply | fast_hot | 101.25496836 |
| yield_all | tt, samples inside all four mismatch rows | 1/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 2/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 2/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 20/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 20/30 |
