# cccii2 rows, bottom first; it has no turn and no z- output
substrate vss
supply vdd
rows {
    {
        {nmirror XMNI XMNCI | XMNO1 XMNCO1 | XMNO2 XMNCO2}
    }
    {
        {loop_n XM1 XM3} {follower XMF}
        {nbias XMK XMFK ?XMCC}
        {ploop XM2 XM4}
    }
    {
        {pmirror XMPI XMPCI | XMPO1 XMPCO1 | XMPO2 XMPCO2 | XMS}
    }
}
