Design review findings
======================

The review of the first version of WigWag-Phaser architecture found ten faults, DR1 to DR10. This table keeps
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
       and low passive files). Row f0_prediction at three corners against
       the hand prediction, whose C per corner comes from such a header
       (design/hand_prediction.tcl, Allpass core): 3.8%, 7.8% and 2.8% in
       signoff run. The tool's C and R check: not run yet.
   * - DR2
     - Weak-inversion translinear loop: THD 11.7% at tt, 4.5 uA.
     - high
     - Conveyor study on schematic: candidate 1 with both loop halves in
       forward-biased wells and current division (g1 = 1/4, g2 = 1/2, g3 = 4).
       The drawn variant w2 (z+ connection, p halves at L = 0.2, n fingers
       matched to them, mirror units 1.4/0.35) gives 1.03%, 1.27% and 0.76%
       at the three corners on schematic and 1.05%, 1.31% and 0.84% with the
       extracted cells, within the study's 1.5%.
     - Conveyor X-stage study (make study) and the extracted check in
       Conveyor cells (study/conveyor/extracted.tcl). Rows thd_app and
       thd_apn on the extracted allpass core (thd bench, signoff run): 1.05%,
       1.74% and 0.76% for AP+, within 2%. The 80 uA stretch rows miss
       (10.0%, 14.8% and 7.5%). The tool's THD model: not run yet.
   * - DR3
     - No headroom at slow_cold: the sink leaves saturation at the input peak.
     - high
     - Forward well bias of 0.3 V on both loop halves lowers each VGS by about
       80 mV at slow_cold. The least margin at code 15, input peak, is still
       15 mV against 100 mV in variant w2 (CCCII2's input-branch source);
       listed in signoff/pending.
     - Conveyor X-stage study (headroom table, make study). The tool's margin
       check and the thd bench at slow_cold: not run yet.
   * - DR4
     - Mirror gain errors: a low-voltage p mirror gives 1.10 and 1.04, the gain
       span 0.84 and f0 moves 23%.
     - high
     - Every mirror is cascoded with its input at its outputs' drain voltage;
       the upper X device's mirror is driven by a follower so its input can
       sit high. In the z+ connection abs(e1 + e3 - e2) is 0.13%, 0.01% and
       0.12% in variant w2.
     - Conveyor X-stage study (tracking table); the conveyor bench on the
       extracted cells (make characterise). Gain rows on the extracted
       allpass core (ac bench, signoff run): 0.28, 0.39 and 0.28 dB for AP+
       against 0.5 dB with the lead of DR16 (0.85, 0.66 and 1.13 dB before
       it, from the loop lag above f0, not from tracking).
   * - DR5
     - Frequency limits budgeted as corners: Rx1 Cin peaks the gain near
       5 f0.
     - medium
     - The second pass traced the peak to the lag of the two loop paths, not
       to Rx1 Cin, and added the lead resistor Rz (DR11, DR12). The cell pass
       cut the lag on the extracted cells (IO1 at 2 uA, smaller mirror units,
       no gate capacitor on d3). Variant w2 deviates by 0.23, -0.42 and
       0.46 dB at code 8 on schematic and 0.55, -0.42 and 0.81 dB with the
       extracted cells, against the study's 0.35 dB; the study row stays
       listed in signoff/pending (wigwag:study:gain). The allpass core's
       lead (DR16) meets the gain rows.
     - Study loop ac decks (make study), split into the loss below f0 and
       the peak above it, and the same decks on the extracted cells
       (study/conveyor/extracted.tcl). Gain rows on the extracted allpass
       core (ac bench, signoff run): met with the lead of DR16 at 0.28, 0.39
       and 0.28 dB for AP+; before it 0.85, 0.66 and 1.13 dB, missed
       (0.72, 0.55 and 0.98 dB before the n mirror units grew for DR19);
       Rz lengths up to 6.0 um and a netlist without wiring still leave
       0.66 dB or more at fast_hot (Allpass core). The tool's response:
       not run yet.
   * - DR6
     - Phase rows read at the measured f0 pass a design 28% off.
     - medium
     - Phase rows read at the predicted f0; output-path lag at most 2 degrees.
       In variant w2 the largest, CCCII1's z- output (app), lags 0.66, 0.61
       and 0.81 degrees on schematic.
     - Conveyor X-stage study (lag table). wigwag/ac.tcl reads the phase at
       the predicted f0 of code 8 from design/prediction.csv, with
       tests/ac.test (bounds just past 84 and 96 degrees, AP+ and AP-
       swapped). Rows phase_app and phase_apn on the extracted core: 88.5,
       88.0 and 89.5 degrees for AP+ (signoff run).
   * - DR7
     - Supply over 120 uA at fast_hot, code 15.
     - high
     - The z+ connection, input branches at Iq/4, longer p halves and
       reduced replicas (DR14): in variant w2 the two conveyors draw 86.1 uA
       at fast_hot, code 15, and their bias branches 6.7 uA, 94.2 uA and
       7.3 uA with every bias 10% higher, which leaves 8.5 uA of the 110 uA
       target. The cell pass spent about 16 uA on IO1 against the loop lag.
       Iq/IO varies from 0.63 to 0.94 over the corners (20.3% about its
       mean); listed in signoff/pending.
     - Conveyor X-stage study (supply and Iq/IO tables). The supply row: not
       run yet.
   * - DR8
     - Planted faults that could pass uncaught.
     - medium
     - The faults come with the prediction and the tables they guard.
     - tests/faults/cccii2_x_half_width.patch fails f0_prediction in signoff
       run against the hand prediction. The table fault: not built yet,
       listed in signoff/pending.
   * - DR9
     - CI time argument for 2 cores.
     - medium
     - CI time is measured, pinned to two cores, and recorded.
     - CI time.
   * - DR10
     - Area budget that did not follow the sizing.
     - low
     - C follows the sizing (5.9 pF for the chosen conveyor at g2 = 1/2, in
       design/sizes.tcl), and the capacitor lies over the device rows.
     - Row core_area: allpass is 4563.7 um² against 12000 um² (signoff
       run, Allpass core), 4201.8 um² before the d3 and well capacitors.

Second review of the architecture
---------------------------------

A second reading of WigWag-Phaser architecture raised three more cases. Each was simulated in
the conveyor study (`make study`, Conveyor X-stage study) before it was
entered here, and all three held for the architecture as written.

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
     - In the z+ connection CCCII1's g1 output pulls node cap back against
       CCCII2's g2 output. In variant w2 IO1 = 2 uA makes it strong enough
       with cascodes of the replica's width (the second pass had widened
       them three times at IO1 = 1 uA). The loop then has one rest point at
       every corner and code and comes back from both rails; at IO1 = 1 uA it
       latches again at fast_hot.
     - Rows loop_recovery_cap and loop_recovery_iin (bench loop on the
       extracted cells) and core_powerup and core_release (powerup bench on
       every mismatch sample of the core) in signoff/phaser.toml, the
       planted fault tests/faults/strong_cccii2_n_mirror.patch, which must
       fail core_powerup, and the study's recovery table. The start-up bench with the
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
       at fast_hot, code 15, by the 110 uA target of WigWag-Phaser architecture: they draw 160 uA,
       with a flat reference. The reference must rise no more than about 10%
       from tt to fast_hot. Both are listed in signoff/pending.
     - The study's supply table; the supply row: not run yet.

Review of the z+ connection
---------------------------

The review of the second version of WigWag-Phaser architecture found four faults in the fixes it proposed.
Each has a run in the conveyor study (`make study`, Conveyor X-stage study),
named by its variant.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR11
     - The lead resistor unmasks a resonance near 117 MHz: with Rz as
       res_high_po w = 1, l = 1 the response of ix1 peaks at 25.65 dB at
       122 MHz at slow_cold, code 15, and a release from a rail leaves
       903 nA peak-to-peak of ringing with Rz 1.3 times larger (variant
       z-po).
     - high
     - The resonance is mostly in CCCII1's follower loop, loaded by its p
       cascodes at four times the replica's width; variant s took them back
       to the replica's width. On the extracted cells of s the response then
       peaked at 1.64, 1.43 and 1.72 dB, at 35 to 50 MHz: the top of the
       allpass band at code 15, lifted by the lag of the loop paths. The cell
       pass cut that lag and found that the gate capacitor on d3 only adds
       lag once the cells are extracted, so variant w2 has none and a
       shorter Rz (348 Ohm). The allpass core then took C to 5.9 pF and Rz
       to 371 Ohm (Allpass core); the loop bench reads 0.77, 0.71 and
       0.83 dB up to 1 GHz on the extracted cells, and the study loop of w2
       (at 348 Ohm) 0.78 dB at worst with Rz 1.3 times and no ripple.
     - Row loop_hf_peak (bench loop on the extracted cells, codes 0, 8 and
       15, 30 MHz to 1 GHz) in signoff/phaser.toml, with the planted fault
       tests/faults/quarter_lead.patch (the lead with a quarter of its
       fingers; it replaced a fault that drew Rz four times as long when Rz
       gave way to the lead), which must fail it; tests/hf.test for its post script. Study variants z-po, y-rz,
       y-cc2 to y-rc4, m-cc2, m-cc2two, b-cascode, s, t-lean to w2.
   * - DR12
     - One drawn Rz cannot match the loop-path lag at every corner: Rz C of
       res_high_po is 4.19, 5.17 and 3.35 ns at tt, slow_cold and fast_hot
       (z-po), while the lag is largest at fast_hot.
     - medium
     - An ideal Rz sweep on variant s puts the flat band edge near 1000 Ohm at
       tt and slow_cold and beyond 1400 Ohm at fast_hot, and every step up
       raises the 1 GHz peak. The cell pass cut the lag at its source (IO1,
       mirror units, no gate capacitor on d3) and then chose one drawn Rz
       from six values between 200 and 462 Ohm on the extracted loop at all
       three corners: 348 Ohm at tt (Rz C 2.20, 2.73 and 1.75 ns). w2
       deviates by 0.46 dB at fast_hot on schematic and 0.81 dB with the
       extracted cells. The extracted allpass core, at 371 Ohm and 5.9 pF,
       deviates by 1.13 dB at fast_hot (0.98 dB before the n mirror units
       grew for DR19), and Rz up to 6.0 um still leaves
       0.70 dB there (Allpass core). The lead of DR16 replaced Rz and
       meets the gain rows at the three corners.
     - Study variants s-r500, s-r700, s-r1000, s-r1400, s-po22, u and u-r2,
       the Rz C column of the variant table, and the cell pass table of
       Conveyor X-stage study.
   * - DR13
     - Longer devices do not cure CCCII2's Y input conductance at
       slow_cold: pfet 100/4 and nfet 50/4 leave Gcap Rx2/g2 at 6.39%
       (variant z-long) against 9.84% (z).
     - high
     - The input branch at Iq/4 with M1 a quarter of M3 (not M3 four times
       M1, which costs THD through the n half's density) gives 0.82%, 2.45%
       and 0.61% in variant s at unchanged THD, and 0.82%, 2.46% and 0.61% in
       w2. Iq/8, and g2 = 1 with CCCII2 at half its current, halve it again
       but cost 0.3 to 0.4 dB at the band edge; a narrower p half in CCCII2
       (t) raised it to 3.72%. Listed in signoff/pending.
     - The study's Gcap Rx2/g2 figure from a probe in CCCII2's Y lead at
       codes 0, 8 and 15, checked against CCCII2 alone (variants z, z-long,
       z-q4, y-q4n, y-q4n-long, s, s-q8, s-g2); tests/checks.test for the
       figure against an ideal loop.
   * - DR14
     - The supply table left out the reference's 10% ceiling: at fast_hot,
       code 15, the z+ connection's conveyors draw 91.7 uA at flat bias and
       99.4 uA with every bias 10% higher, and 158.7 uA when CCCII2 keeps its
       turn and a z- output (variants z and z-turn).
     - medium
     - Budget at the ceiling. CCCII2 has no turn and no z- output (a unit
       count of zero leaves them out of the drawing, the netlist and the
       layout), both input branches run at Iq/4, the longer p halves take
       Iq/IO at fast_hot from 1.34 to 0.94, and the replicas run at half
       and a quarter of their current. Variant w2 draws 86.1 uA and 6.7 uA of
       bias branches at flat bias, 94.2 uA and 7.3 uA at the ceiling, which
       leaves 8.5 uA of the 110 uA target for the reference, the DAC and
       start-up (variant s left 27.2 uA; the cell pass spent the difference
       on IO1 against the loop lag).
     - The study's supply table at flat bias and at the ceiling; cccii2's
       netlist and layout without the turn (lvs in signoff run). The supply
       row: not run yet.
   * - DR15
     - The high-frequency row reads a bench that the core does not match:
       the core's own |app| peaks at 3.6 to 9.9 dB at codes 0 to 15 at tt
       while loop_hf_peak passes.
     - high
     - Own row core_hf_peak on the ac bench (app and apn of the core, codes
       0, 8 and 15, 30 MHz to 1 GHz, every corner). The ring was CCCII1's
       p mirror, whose follower loop peaks 8.5 dB near 300 MHz, grown by the
       floating wells and p gates. CCCII1's d3 gets a gate capacitor to vss
       (4 x 6/1 um), the well wp a pfet capacitor to vdd (6 x 4/1.5 um), and
       the lead narrows to 13/0.6 um. Recovery from the rails also runs on
       the core (recover bench). Fault tests/faults/no_d3_capacitor.patch.
     - Probe runs on the extracted core, section Response up to 1 GHz of
       Allpass core (study/allpass/probe.tcl; study/allpass/hf.tcl for the
       variants). Row core_hf_peak in signoff run at commit 21a668d: 0.73,
       0.48 and 0.50 dB at
       tt, slow_cold and fast_hot (11.87, 11.14 and 8.43 dB before),
       loop_hf_peak 0.97 dB at worst, core_recovery_cap and
       core_recovery_iin 5.5 mV at worst. The fault fails core_hf_peak at
       10.32 to 15.15 dB in signoff run. Tests tests/ac.test (core_hf cases),
       tests/hf.test, tests/recover.test, tests/probe.test.
   * - DR16
     - No drawn resistor tracks the loop lag: the Rz that zeroes the rise at
       10 f0 is 1109, 950 and 1469 Ohm at tt, slow_cold and fast_hot, while
       every kit resistor moves the other way.
     - high
     - The lead follows 1/gm of CCCII2: a triode nfet_01v8, 16.25/0.6 um in
       8 fingers (13/0.6 um since the fix of DR15), from the capacitor's
       top plate to vss, gated by the ib2 diode, with no poly part (the poly grid kept the crossings 1.0 to
       1.2 dB apart at every share). Width and length from the lead study at
       every crossing; the window is under 10% of the width.
     - Rows gain_app and gain_apn in signoff run: 0.28, 0.39 and 0.28 dB for
       AP+ (0.85, 0.66 and 1.13 dB with Rz), loop_hf_peak 0.91 dB at worst;
       the study tables study/allpass/lead.tsv and lead_poly.tsv
       (study/allpass/lead.tcl, run outside CI) in Allpass core, section
       Lead; tests/lead.test, tests/ac.test; the planted fault
       tests/faults/quarter_lead.patch, which must fail loop_hf_peak.
   * - DR17
     - The core leaves the reference 10 uA and no leakage reserve at
       fast_hot, code 15.
     - medium
     - Not fixed yet; the reference issue budgets from the measured core.
       The lead draws no current: core_supply stays 99.92 uA.
     - Row core_supply in signoff run. The supply row with the reference:
       not run yet.
   * - DR18
     - The lock corners and code 8 do not show the worst loss below f0.
     - medium
     - An own row gain_codes over all 16 codes, each about its own f0; the
       crossings run once outside CI with their misses listed; the study's
       attempts on the Y conductance (Iq/8, g2 = 1) retried with the lead,
       and a third (the input-branch source twice as wide). None meets the
       row, which is recorded as out of reach.
     - Row gain_codes in signoff run: 0.56, 0.84 and 0.67 dB against 0.5 dB
       (1.06, 0.84 and 1.44 dB before the lead), listed in signoff/pending
       with study/allpass/attempts/q8.md, g2.md and src2.md; rows
       crossing_gain_app, crossing_gain_apn and crossing_gain_codes of
       study/allpass/crossings.toml (study/allpass/lead.tcl drawn, outside
       CI): -0.62 dB at ss, 1.71 V, -40 C with R and C low and +0.55 dB at
       ss, 1.89 V, -40 C with R and C low at code 8, listed; tests/ac.test.
   * - DR19
     - Mismatch spreads the gain by about ±2 dB and f0 by 13% to 16% on the
       extracted core at tt, code 8, and no row read it.
     - high
     - An mc bench (xschem/tb_mc.sch, wigwag/mc.tcl) with own rows at 3σ
       over 30 fixed seeds for the gain deviation of app and apn and the
       AP+ and AP- phase at the predicted f0, beside the stretch row
       f0_sigma. The n mirror units grew from 1.4/0.35 to 2/0.5, the only
       core variant that narrowed the spread and kept every row met before.
       The four rows stay open as out of reach: a hand budget and the
       speed-accuracy-power estimate put the mirrors they need beyond the
       core's 100 uA, and the bigger p units that narrow the gain spread
       most lift loop_hf_peak (Allpass core under mismatch).
     - Rows mc_gain_app, mc_gain_apn, mc_phase_app and mc_phase_apn in
       signoff run: −3.94 to +5.01 dB, −4.12 to +4.86 dB, 64.7 to 112.3°
       and −114.6 to −67.0°, f0 σ/mean 13.1%. The hand budget
       (study/matching/budget.tcl, run by .ci/run on the same samples)
       agrees with the bench within 1.02 to 1.23 times its σ (0.94 to 1.31
       with the lead, which it does not model). Tests
       tests/mc.test, tests/budget.test, tests/trade.test and
       tests/yield.test. With the lead (signoff run): −5.11 to +5.67 dB,
       −5.43 to +5.52 dB, 69.1 to 108.1° and −110.2 to −71.2°, f0 σ/mean
       11.1%. Mismatch in the sizing tool's search: not run yet.
   * - DR20
     - The lead sized at the lock corners misses a crossing: ff, 1.89 V,
       125 °C with R and C high read −0.54 dB with the probe lead.
     - medium
     - The lead's width and length are chosen with both named crossings
       inside the window, from the ac bench at 19 crossings of the
       specification's ranges (study/allpass/crossings.toml).
     - The lead study (study/allpass/lead.tcl, variant lead-only, outside CI): −0.31 dB
       at ff, 1.89 V, 125 °C, R and C high and +0.46 dB at ss, 1.71 V,
       125 °C, R and C low, at code 8; the worse one is a row of the study's
       configuration (crossing_gain_app and crossing_gain_apn), and the
       crossings that miss are listed in signoff/pending. With the fix of
       DR15 (rerun of variant drawn): −0.41 dB and +0.32 dB at the same two
       crossings.
   * - DR21
     - The lead reopens the response up to 1 GHz.
     - medium
     - The lead comes before the high-frequency repair, which is judged with
       the lead in place. The lead's length was chosen with the core's own
       peak in view (L = 0.55 um read 1.5 dB more at code 15).
     - The table of section Response up to 1 GHz of Allpass core (signoff
       run, and commit e423417 with the same bench): the lead lifted code 15
       by 1.4 to 2.8 dB and code 8 by 0.4 to 1.5 dB. With the fix of DR15,
       judged with the lead in place, core_hf_peak reads 0.73 dB at worst in
       signoff run; the lead was narrowed to 13/0.6 um to take back the lag
       of the d3 capacitor (variants c1-8 and c1-8-w13 of
       study/allpass/hf.tsv: loop_hf_peak 1.10 and 1.00 dB).

Issues
------

Faults that later issues found in the built core, one row each.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Issue
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 27
     - Power-up left 13 of 90 mismatch samples latched, cap far below vcm.
     - CCCII2's n mirror weakened: 1.5/0.75 units, 2/0.35 cascodes.
     - Rows core_powerup, core_release; fault strong_cccii2_n_mirror.
   * - 28
     - THD at 20 uA misses 2% away from code 8 (13.4% at tt, code 0).
     - None within the supply row; three attempts recorded.
     - Rows thd_app, thd_apn over every code; study/allpass/thd.tsv.
   * - 29
     - The pages called the input a 3.7 kOhm resistance and left vcm's source unstated.
     - Ports table and datasheet state both sources.
     - study/allpass/ports.tsv.
