# Sizes of both conveyors and the allpass core (Allpass core, section Sizes)

# Iu holds IO2 at code 8 at 11 x 1.0227e-7 A, its value when a was 3, for which C was sized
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
            pmirror {1.4 0.35 1} pcascode {4 0.35 1} nmirror {1.5 0.75 1} ncascode {2 0.35 1}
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
