# conveyor rows for both size sets, bottom first; | leaves a feedthrough slot
substrate vss
supply vdd
rows {
    {
        {nmirror XMNI XMNCI | XMNO XMNCO | XMNT XMNCT | XMSI XMSCI | XMSO1 XMSCO1 | XMSO2 XMSCO2}
    }
    {
        {loop_n XM1 XM3} {follower XMF}
        {nbias XMK XMFK XMCC}
        {ploop XM2 XM4}
    }
    {
        {pmirror XMPI XMPCI | XMPO XMPCO | XMPT XMPCT | XMRI XMRCI | XMRO1 XMRCO1 | XMRO2 XMRCO2 | XMS}
    }
}
