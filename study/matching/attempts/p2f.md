# Attempt p2f: p mirror units of two 1.4/0.35 fingers, n mirror as drawn

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl p2f wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups pmirror: 1.4 0.35 2
- cccii2 groups pmirror: 1.4 0.35 2
- cccii1 groups nmirror: 1.4 0.35 1
- cccii2 groups nmirror: 1.4 0.35 1

Rows met by the committed sizes that this attempt breaks: loop_hf_peak rises to 1.44 and 1.92 dB at tt and slow_cold, and the core draws 100.3 uA at fast_hot against at most 100 uA.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.12941450937840182 |
| mc_gain_app | tt, 3sigma of 30 samples | -1.9971219466045413 |
| mc_gain_app | tt, 3sigma of 30 samples | 5.0774019466045415 |
| mc_gain_apn | tt, 3sigma of 30 samples | -1.967449777797943 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.507803111131277 |
| mc_phase_app | tt, 3sigma of 30 samples | 64.65444606226532 |
| mc_phase_app | tt, 3sigma of 30 samples | 110.39308727106803 |
| mc_phase_apn | tt, 3sigma of 30 samples | -114.67380327555784 |
| mc_phase_apn | tt, 3sigma of 30 samples | -68.9712633911088 |
| gain_app | tt | 1.04 |
| gain_app | slow_cold | 0.7653 |
| gain_app | fast_hot | 1.3662 |
| gain_apn | tt | 1.0701 |
| gain_apn | slow_cold | 0.8031 |
| gain_apn | fast_hot | 1.3744 |
| phase_app | tt | 88.728 |
| phase_app | slow_cold | 88.168 |
| phase_app | fast_hot | 89.444 |
| phase_apn | tt | -90.575 |
| phase_apn | slow_cold | -91.182 |
| phase_apn | fast_hot | -89.787 |
| f0_ratio | tt | 6.3889 |
| f0_ratio | slow_cold | 6.2554 |
| f0_ratio | fast_hot | 5.9554 |
| f0_monotonic | tt | 1.0521 |
| f0_monotonic | slow_cold | 1.0437 |
| f0_monotonic | fast_hot | 1.0501 |
| f0_prediction | tt | 2.685 |
| f0_prediction | slow_cold | 6.688 |
| f0_prediction | fast_hot | 2.832 |
| f0_design | tt | 1937840.3 |
| thd_app | tt | 1.0923 |
| thd_app | slow_cold | 1.4919 |
| thd_app | fast_hot | 0.8165 |
| thd_apn | tt | 1.0517 |
| thd_apn | slow_cold | 1.4617 |
| thd_apn | fast_hot | 0.792 |
| thd_app_80 | tt | 9.9322 |
| thd_app_80 | slow_cold | 11.4409 |
| thd_app_80 | fast_hot | 7.4999 |
| thd_apn_80 | tt | 9.7496 |
| thd_apn_80 | slow_cold | 11.4702 |
| thd_apn_80 | fast_hot | 7.4209 |
| step_settle | tt | 0.026 |
| step_settle | slow_cold | 0.2493 |
| step_settle | fast_hot | 0.0244 |
| loop_hf_peak | tt | 1.4434 |
| loop_hf_peak | slow_cold | 1.92 |
| loop_hf_peak | fast_hot | 0.9419 |
| loop_recovery_cap | tt | 4.5277390519 |
| loop_recovery_cap | slow_cold | 6.5383139665 |
| loop_recovery_cap | fast_hot | 1.2352290933 |
| loop_recovery_iin | tt | 3.6152836111 |
| loop_recovery_iin | slow_cold | 6.2398611701 |
| loop_recovery_iin | fast_hot | 3.9272340148 |
| core_supply | tt | 86.09583936 |
| core_supply | slow_cold | 71.756744133 |
| core_supply | fast_hot | 100.27262593 |
| yield_all | tt, samples inside all four mismatch rows | 0/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 18/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 19/30 |
