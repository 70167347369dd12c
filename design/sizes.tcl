# Conveyor sizes, chosen from the X-stage study (variant 1f-wide of
# doc/conveyor_study.md), not written by the sizing tool; the tool will write
# this file later.
# Each group is a finger width and length in um and the fingers of one
# unit, as drawn; currents in A, the local bias voltages in V
# (loop wells forward biased around vcm, mirror drains below the rails) and
# the node capacitance of the allpass in F (the study's C at tt, code 8).
# Both conveyors take their cascode gates from a replica device of W/L
# replica at one unit's current. CCCII1's p cascodes are four times wider
# than the replica, so its z- outputs keep up with CCCII2's z+ output far from
# the operating point and the loop cannot latch at a rail.

set sizes {
    cccii1 {
        groups {
            nloop {3 0.5 1} ploop {6.25 0.15 16} source {4 0.5 2} sink {4 0.5 1}
            pmirror {4 0.5 1} pcascode {16 0.5 1} nmirror {2 0.5 1} ncascode {4 0.5 1}
            follower {5 0.15 8} compensation {3 2 1}
        }
        units {xstage 1 input 4 zp 4 turn 3 zn1 1 zn2 4 follower 1}
        bias {io 4e-6}
    }
    cccii2 {
        groups {
            nloop {3 0.5 1} ploop {6.25 0.15 16} source {4 0.5 2} sink {4 0.5 1}
            pmirror {4 0.5 1} pcascode {4 0.5 1} nmirror {2 0.5 1} ncascode {4 0.5 1}
            follower {5 0.15 8} compensation {3 2 1}
        }
        units {xstage 1 input 2 zp 1 turn 4 zn1 4 zn2 4 follower 1}
        bias {a 3 unit 4.0909e-7}
    }
    local_bias {forward 0.3 cascode_drop 0.22 replica {4 0.5}}
    allpass {capacitance 5.95e-12}
}
