# Attempt g2: g2 = 1 and g3 = 8 with CCCII2 at half its current, loop halves halved

Typed out by tclsh study/allpass/attempts.tcl from study/allpass/lead.tsv, which
tclsh study/allpass/lead.tcl g2 wrote: the allpass core with these sizes and the
committed lead, built and simulated on its extraction (ac bench at every crossing of
study/allpass/crossings.toml; thd and loop benches of signoff/phaser.toml at
tt, slow_cold and fast_hot).

Entries of design/sizes.tcl replaced:

- cccii2 units zp1: 2
- cccii2 units zp2: 16
- cccii2 groups nloop: 0.5 0.5 1
- cccii2 groups ploop: 6.25 0.2 1
- cccii2 bias unit: 5.62485e-8
- allpass lead: 32.5 0.6 8

Rows met by the committed sizes that this attempt breaks: The loop latches: node cap stays 488 mV and 324 mV from vcm 20 us after release at tt and fast_hot (loop_recovery_cap, at most 100 mV), the thd bench and loop_hf_peak give no figure, and at fast_hot the ac bench finds AP+ inverted at code 8. The gain deviation at code 8 about its own f0 reaches 0.75 and 0.79 dB at tt and slow_cold.

Gain deviation about each code's own f0 (dB) at the crossings that are the lock corners;
gain_codes is the larger size of the least and greatest:

| corner | code 8, AP+ | code 8, AP- | least over codes | greatest over codes |
|---|---|---|---|---|
| tt | +0.75 | +0.75 | +0.42 | +1.02 |
| slow_cold | +0.78 | +0.79 | +0.46 | +1.07 |
| fast_hot | no figure | no figure | no figure | no figure |

At fast_hot: build/study/lead/g2/build/signoff/crossings.sim.ac/spec/ac/ff_hot_1v89_low/post.log: unread line 'ac: ac_8.txt: AP+ starts with real part 4.5916912245e-04, not negative, so AP+ and AP- are swapped or AP+ is inverted'

Rows of the lock benches:

| row | corner | value |
|---|---|---|
| loop_recovery_cap | tt | 487.64737795 |
| loop_recovery_iin | tt | 535.83844671 |
| loop_recovery_cap | slow_cold | 5.3162825145 |
| loop_recovery_iin | slow_cold | 5.8296017905 |
| loop_recovery_cap | fast_hot | 324.37990663 |
| loop_recovery_iin | fast_hot | 386.57992314 |
