# Conveyor sizes of variant w2 of the conveyor study (doc/conveyor_study.md),
# chosen from the study's variants and not written by the sizing tool, which
# will write this file later.
# Each group is a finger width and length in um and the fingers of one
# unit, as drawn. Units are mirror units: an output of zero units is left out
# of the drawing and the layout, and so is the turn where no z- output needs it.
# Currents in A, the local bias voltages in V (loop wells forward biased
# around vcm, cascode replica sources below the rails), the node capacitance
# in F, and the lead as the finger width and length in um and the finger
# count of the triode nfet from the capacitor's top plate to vss, gated by
# the ib2 diode (study/allpass/lead.tcl chose 16.25/0.6 in 8 fingers, and
# study/allpass/hf.tcl narrowed it to 13 um beside the d3 capacitor). The
# well capacitor is a pfet from the well wp to vdd.
# The source and sink replicas carry replica_share of IO with as few
# fingers; the cascode replica carries cascode_share of one unit's current
# and is that much longer.
# The allpass core makes the bias of both conveyors from IO1 and IO2. Its
# cascode gate and well branches run at one CCCII1 sink finger's current
# (1 uA), so the drop and well resistors are res_high_po near 220 and
# 300 kOhm at tt (995 Ohm per um at 0.35 um) for a 0.22 V drop and a 0.3 V
# well bias. They are drawn as 16 and 22 bars in series, whose heads add
# about 7%, so the lengths are that much shorter.
# CCCII1's d3 node carries a gate capacitor to vss (compensation, 4 fingers
# of 6/1): without it the follower loop of its p mirror rings near 300 MHz
# and the core's outputs peak up to 12 dB near 150 MHz (study/allpass/hf.tcl).
# CCCII2 has none, since on the extracted cells it only adds loop lag.
# The n mirror units are one 2/0.5 finger, twice the gate area of the p
# units, for matching (variant n2s of the core variants in doc/matching.md);
# a larger p unit or mirror loads the follower loop past its peak row.
# IO1 is 2 uA so that CCCII1's mirrors add little lag to the allpass loop.
# The same current keeps the loop out of its latch: with node cap far from
# vcm, CCCII1's g1 output (zp2) still carries more than CCCII2's g2 output.

set sizes {
    cccii1 {
        groups {
            nloop {1 0.5 1} ploop {6.25 0.2 1} source {4 0.5 2} sink {2 0.5 2}
            pmirror {1.4 0.35 1} pcascode {4 0.35 1} nmirror {2 0.5 1} ncascode {4 0.35 1}
            follower {5 0.15 8} compensation {6 1 4}
        }
        units {xstage 4 input 4 zp1 4 zp2 1 zn 4 turn 2 follower 2}
        cascodes {}
        bias {io 2e-6}
    }
    cccii2 {
        groups {
            nloop {1 0.5 1} ploop {6.25 0.2 2} source {4 0.5 2} sink {2 0.5 2}
            pmirror {1.4 0.35 1} pcascode {4 0.35 1} nmirror {2 0.5 1} ncascode {4 0.35 1}
            follower {5 0.15 8} compensation {3 1 0}
        }
        units {xstage 4 input 2 zp1 1 zp2 8 zn 0 turn 0 follower 4}
        cascodes {}
        bias {a 2 unit 1.12497e-7}
    }
    local_bias {
        forward 0.3 cascode_drop 0.22 replica {4 0.5} replica_share 0.5 cascode_share 0.25
        drop_resistor {0.35 207} well_resistor {0.35 285}
    }
    allpass {capacitance 5.9e-12 lead {13 0.6 8} well_capacitor {4 1.5 6}}
}
