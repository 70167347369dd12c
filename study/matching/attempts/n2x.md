# Attempt n2x: n mirror units of one 2.8/0.7 finger, p mirror as drawn

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl n2x wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups nmirror: 2.8 0.7 1
- cccii2 groups nmirror: 2.8 0.7 1

Rows met by the committed sizes that this attempt breaks: Node cap stays 215 mV from vcm 20 us after release at tt (loop_recovery_cap, at most 100 mV), loop_hf_peak reaches 1.15 dB at fast_hot and the core draws 100.4 uA.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.13653372331656674 |
| mc_gain_app | tt, 3sigma of 30 samples | -3.2308093389221426 |
| mc_gain_app | tt, 3sigma of 30 samples | 4.257282672255476 |
| mc_gain_apn | tt, 3sigma of 30 samples | -3.114726527236253 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.033073193902919 |
| mc_phase_app | tt, 3sigma of 30 samples | 64.59781847421897 |
| mc_phase_app | tt, 3sigma of 30 samples | 112.42984819244771 |
| mc_phase_apn | tt, 3sigma of 30 samples | -114.37412953935953 |
| mc_phase_apn | tt, 3sigma of 30 samples | -66.81413712730713 |
| gain_app | tt | 0.9627 |
| gain_app | slow_cold | 0.7735 |
| gain_app | fast_hot | 1.244 |
| gain_apn | tt | 0.9836 |
| gain_apn | slow_cold | 0.7968 |
| gain_apn | fast_hot | 1.2605 |
| phase_app | tt | 88.591 |
| phase_app | slow_cold | 88.211 |
| phase_app | fast_hot | 89.488 |
| phase_apn | tt | -90.51 |
| phase_apn | slow_cold | -90.951 |
| phase_apn | fast_hot | -89.51 |
| f0_ratio | tt | 6.2744 |
| f0_ratio | slow_cold | 6.15 |
| f0_ratio | fast_hot | 5.892 |
| f0_monotonic | tt | 1.0512 |
| f0_monotonic | slow_cold | 1.0426 |
| f0_monotonic | fast_hot | 1.0493 |
| f0_prediction | tt | 3.58 |
| f0_prediction | slow_cold | 7.377 |
| f0_prediction | fast_hot | 2.324 |
| f0_design | tt | 1933900.9 |
| thd_app | tt | 1.0694 |
| thd_app | slow_cold | 1.8046 |
| thd_app | fast_hot | 0.7843 |
| thd_apn | tt | 1.0125 |
| thd_apn | slow_cold | 1.7847 |
| thd_apn | fast_hot | 0.7548 |
| thd_app_80 | tt | 10.221 |
| thd_app_80 | slow_cold | 15.2872 |
| thd_app_80 | fast_hot | 7.6613 |
| thd_apn_80 | tt | 9.9843 |
| thd_apn_80 | slow_cold | 15.5224 |
| thd_apn_80 | fast_hot | 7.5549 |
| step_settle | tt | 0.0922 |
| step_settle | slow_cold | 0.1729 |
| step_settle | fast_hot | 0.0318 |
| loop_hf_peak | tt | 0.8153 |
| loop_hf_peak | slow_cold | 0.6539 |
| loop_hf_peak | fast_hot | 1.146 |
| loop_recovery_cap | tt | 214.65703244 |
| loop_recovery_cap | slow_cold | 5.456986863 |
| loop_recovery_cap | fast_hot | 1.5660830217 |
| loop_recovery_iin | tt | 508.22539896 |
| loop_recovery_iin | slow_cold | 5.3567900138 |
| loop_recovery_iin | fast_hot | 5.177476178 |
| core_supply | tt | 86.400503802 |
| core_supply | slow_cold | 72.112946018 |
| core_supply | fast_hot | 100.38748994 |
| yield_all | tt, samples inside all four mismatch rows | 1/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 3/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 2/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 14/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 16/30 |
