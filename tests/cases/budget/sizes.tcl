# Fixed size set for tests/budget.test: the committed design/sizes.tcl before the
# mismatch study (n mirror units of one 1.4/0.35 finger), so that the hand
# figures of the tests do not follow later size changes. Its allpass entry
# holds a lead in place of that design's rz, since the sizes no longer take
# an rz, and a well capacitor of no fingers; the budget reads none of them.
set sizes {
    cccii1 {
        groups {
            nloop {1 0.5 1} ploop {6.25 0.2 1} source {4 0.5 2} sink {2 0.5 2}
            pmirror {1.4 0.35 1} pcascode {4 0.35 1} nmirror {1.4 0.35 1} ncascode {4 0.35 1}
            follower {5 0.15 8} compensation {3 1 0}
        }
        units {xstage 4 input 4 zp1 4 zp2 1 zn 4 turn 2 follower 2}
        cascodes {}
        bias {io 2e-6}
    }
    cccii2 {
        groups {
            nloop {1 0.5 1} ploop {6.25 0.2 2} source {4 0.5 2} sink {2 0.5 2}
            pmirror {1.4 0.35 1} pcascode {4 0.35 1} nmirror {1.4 0.35 1} ncascode {4 0.35 1}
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
    allpass {capacitance 5.9e-12 lead {16.25 0.6 8} well_capacitor {4 1.5 0}}
}
