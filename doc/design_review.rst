Design review findings
======================

The review of the first plan found ten faults, DR1 to DR10. This table keeps
each one with the fix we carry and the test or run that covers it. "Not run
yet" means exactly that: the part that would show the fault does not exist.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Tool corners with nominal passives: measured f0 is 0.78 of the
       prediction at slow_cold and 1.33 at fast_hot.
     - high
     - Every deck of ours builds its corner as signoff does, with the kit's
       process section and the corner's res and cap files swapped in
       (wigwag/corners.tcl).
     - tests/corners.test (the slow_cold and fast_hot headers carry the high
       and low passive files). The tool's C and R check and f0_prediction at
       three corners: not run yet.
   * - DR2
     - Weak-inversion translinear loop: THD 11.7% at tt, 4.5 uA.
     - high
     - Conveyor study on schematic: candidate 1 with both loop halves in
       forward-biased wells and current division (g1 = 1/4, g2 = 1/2, g3 = 4).
       THD is 2.25%, 2.18% and 1.70% at the three corners, still over the
       study's 1.5% everywhere; listed in signoff/pending.
     - doc/conveyor_study.md (make study). The thd rows and the tool's THD
       model: not run yet.
   * - DR3
     - No headroom at slow_cold: the sink leaves saturation at the input peak.
     - high
     - Forward well bias of 0.3 V on both loop halves lowers each VGS by about
       80 mV at slow_cold. The least margin at code 15, input peak, is still
       -12 mV against 100 mV; listed in signoff/pending.
     - doc/conveyor_study.md (headroom table, make study). The tool's margin
       check and the thd bench at slow_cold: not run yet.
   * - DR4
     - Mirror gain errors: a low-voltage p mirror gives 1.10 and 1.04, the gain
       span 0.84 and f0 moves 23%.
     - high
     - Every mirror is cascoded with its input at its outputs' drain voltage;
       the upper X device's mirror is driven by a follower so its input can
       sit high. abs(eγ1 + eγ2 - eα2) is 0.10%, 0.40% and 0.46%.
     - doc/conveyor_study.md (mirror table); the conveyor bench on the
       extracted cells (make characterise). Gain rows: not run yet.
   * - DR5
     - Frequency limits budgeted as corners: Rx1 Cin peaks the gain near
       5 f0.
     - medium
     - Not fixed yet. The study loop shows the peak (1.3 dB to 1.6 dB between
       f0/10 and 10 f0 with IO1 = 4 uA); the allpass issue owns it.
     - Study loop ac decks (make study). Gain rows and the tool's response:
       not run yet.
   * - DR6
     - Phase rows read at the measured f0 pass a design 28% off.
     - medium
     - Phase rows read at the predicted f0; output-path lag at most 2 degrees.
       The lag is 2.43, 2.16 and 2.76 degrees on CCCII1's z- paths; listed in
       signoff/pending.
     - doc/conveyor_study.md (lag table). The post script and its tests: not
       run yet.
   * - DR7
     - Supply over 120 uA at fast_hot, code 15.
     - high
     - Not fixed. The two conveyors alone draw 128 uA at fast_hot, code 15,
       mostly the g3 Iq2 quiescent of the z- outputs, which the THD needs, and
       their bias branches 32 uA more. Iq/IO varies from 0.61 to 1.34 over the
       corners.
     - doc/conveyor_study.md (supply and Iq/IO tables). The supply row: not
       run yet.
   * - DR8
     - Planted faults that could pass uncaught.
     - medium
     - The faults come with the prediction and the tables they guard.
     - Not run yet; listed in signoff/pending.
   * - DR9
     - CI time argument for 2 cores.
     - medium
     - CI time is measured, pinned to two cores, and recorded.
     - doc/ci_time.md.
   * - DR10
     - Area budget that did not follow the sizing.
     - low
     - C follows the sizing (5.95 pF for the chosen conveyor at g2 = 1/2, in
       design/sizes.tcl).
     - core_area row: not run yet.

Second review of the plan
-------------------------

A second reading of the plan raised three more cases. Each was simulated in
the conveyor study (`make study`, doc/conveyor_study.md) before it was
entered here, and all three held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - Node cap latches away from vcm. Far from the operating point CCCII1's
       z- outputs clip before CCCII2's z+ output does, so the loop has a second
       stable state. With equal cascodes (variant 1f) cap latches between
       0.35 V and 0.74 V from vss at eight of nine corner and code points, and
       at 1.17 V from vdd at fast_hot, code 15. The start-up rows would still
       pass, because a latched loop draws plenty of current.
     - CCCII1's p cascodes are four times as wide as their bias replica, so its
       z- outputs outrun CCCII2's z+ output at any cap voltage. The loop then
       has one rest point at every corner and code and comes back from both
       rails.
     - Rows loop_recovery_cap and loop_recovery_iin (bench recovery on the
       extracted cells) in signoff/phaser.toml, the planted fault
       tests/faults/cccii1_narrow_cascodes.patch, which must fail the cap
       row, and the study's recovery table. The start-up bench with the
       reference must also check cap and iin: not built yet, listed under
       startup_settle.
   * - 2
     - No vcm leaves room at slow_cold for a diode-connected p mirror that
       copies the X current.
     - The conveyor never used that diode: the p mirror's gate is driven by an
       nfet follower from M3's drain. At slow_cold, code 15, its input keeps
       0.27 V (CCCII1) and 0.15 V (CCCII2) above saturation at the input peak.
       CCCII1's M3 cascode keeps only 55 mV there, within the headroom miss
       already listed.
     - The study's X-branch and headroom tables.
   * - 3
     - The conveyor study had no supply limit, and the supply overruns before
       the reference is built.
     - Not fixed. The study now bounds the conveyors and their bias branches
       at fast_hot, code 15, by the plan's 110 uA target: they draw 160 uA,
       with a flat reference. The reference must rise no more than about 10%
       from tt to fast_hot. Both are listed in signoff/pending.
     - The study's supply table; the supply row: not run yet.
