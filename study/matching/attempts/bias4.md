# Attempt bias4: input-branch source and sink of four fingers, so the bias copies match better

Typed out by tclsh study/matching/attempts.tcl from study/matching/core.tsv, which
tclsh study/matching/core.tcl bias4 wrote: the allpass core with these sizes, built and
simulated on its extraction (mc bench over 30 samples at tt, code 8; ac, thd, step and loop
benches at tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii1 groups source: 4 0.5 4
- cccii1 groups sink: 2 0.5 4
- cccii2 groups source: 4 0.5 4
- cccii2 groups sink: 2 0.5 4
- cccii1 groups nmirror: 1.4 0.35 1
- cccii2 groups nmirror: 1.4 0.35 1

Rows met by the committed sizes that this attempt breaks: f0_ratio falls to 4.90 at slow_cold against at least 5, f0_prediction reaches 44% there, and loop_hf_peak reaches 1.13 and 1.09 dB at tt and slow_cold.

| row | where | value |
|---|---|---|
| f0_sigma | tt, sigma/mean of 30 samples | 0.09963913612061275 |
| mc_gain_app | tt, 3sigma of 30 samples | -4.2395197047088065 |
| mc_gain_app | tt, 3sigma of 30 samples | 4.443246371375473 |
| mc_gain_apn | tt, 3sigma of 30 samples | -3.979904053883778 |
| mc_gain_apn | tt, 3sigma of 30 samples | 4.229237387217111 |
| mc_phase_app | tt, 3sigma of 30 samples | 70.88677217008222 |
| mc_phase_app | tt, 3sigma of 30 samples | 105.8715611632511 |
| mc_phase_apn | tt, 3sigma of 30 samples | -108.44465135555825 |
| mc_phase_apn | tt, 3sigma of 30 samples | -73.4392153111084 |
| gain_app | tt | 0.9005 |
| gain_app | slow_cold | 1.0063 |
| gain_app | fast_hot | 1.4276 |
| gain_apn | tt | 0.9032 |
| gain_apn | slow_cold | 0.9824 |
| gain_apn | fast_hot | 1.2865 |
| phase_app | tt | 86.453 |
| phase_app | slow_cold | 80.522 |
| phase_app | fast_hot | 89.317 |
| phase_apn | tt | -92.879 |
| phase_apn | slow_cold | -98.79 |
| phase_apn | fast_hot | -89.909 |
| f0_ratio | tt | 6.2449 |
| f0_ratio | slow_cold | 4.9038 |
| f0_ratio | fast_hot | 5.6793 |
| f0_monotonic | tt | 1.0481 |
| f0_monotonic | slow_cold | 1.0115 |
| f0_monotonic | fast_hot | 1.0413 |
| f0_prediction | tt | 8.537 |
| f0_prediction | slow_cold | 44.428 |
| f0_prediction | fast_hot | 5.348 |
| f0_design | tt | 1864088.3 |
| thd_app | tt | 1.8725 |
| thd_app | slow_cold | 0.8104 |
| thd_app | fast_hot | 1.7484 |
| thd_apn | tt | 1.3335 |
| thd_apn | slow_cold | 0.4778 |
| thd_apn | fast_hot | 1.4224 |
| thd_app_80 | tt | 8.1939 |
| thd_app_80 | slow_cold | 11.4921 |
| thd_app_80 | fast_hot | 13.579 |
| thd_apn_80 | tt | 8.2596 |
| thd_apn_80 | slow_cold | 13.767 |
| thd_apn_80 | fast_hot | 16.5661 |
| step_settle | tt | 0.1404 |
| step_settle | slow_cold | 0.1098 |
| step_settle | fast_hot | 0.0337 |
| loop_hf_peak | tt | 1.1273 |
| loop_hf_peak | slow_cold | 1.0898 |
| loop_hf_peak | fast_hot | 0.9347 |
| loop_recovery_cap | tt | 4.1899083346 |
| loop_recovery_cap | slow_cold | 6.2588822878 |
| loop_recovery_cap | fast_hot | 1.0787941009 |
| loop_recovery_iin | tt | 3.3078022649 |
| loop_recovery_iin | slow_cold | 6.0313251238 |
| loop_recovery_iin | fast_hot | 4.7024228689 |
| core_supply | tt | 82.848312229 |
| core_supply | slow_cold | 63.412674339 |
| core_supply | fast_hot | 97.662339782 |
| yield_all | tt, samples inside all four mismatch rows | 1/30 |
| yield_gain_app_dev_db | tt, samples inside its mismatch row | 3/30 |
| yield_gain_apn_dev_db | tt, samples inside its mismatch row | 1/30 |
| yield_phase_app_deg | tt, samples inside its mismatch row | 21/30 |
| yield_phase_apn_deg | tt, samples inside its mismatch row | 20/30 |
