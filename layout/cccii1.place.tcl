# cccii1 rows, bottom first; | leaves a feedthrough slot and ?NAME
# places NAME only where the netlist has it
substrate vss
supply vdd
rows {
    {
        {nmirror XMNI XMNCI | XMNO1 XMNCO1 | XMNO2 XMNCO2 | XMNT XMNCT | XMSI XMSCI | XMSO XMSCO}
    }
    {
        {loop_n XM1 XM3} {follower XMF}
        {nbias XMK XMFK ?XMCC}
        {ploop XM2 XM4}
    }
    {
        {pmirror XMPI XMPCI | XMPO1 XMPCO1 | XMPO2 XMPCO2 | XMPT XMPCT | XMRI XMRCI | XMRO XMRCO | XMS}
    }
}
