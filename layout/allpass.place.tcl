# allpass rows, bottom first; both conveyors side by side, the local bias
# between their groups and the resistors on top
substrate vss
supply vdd
rows {
    {
        {pbias_n XMB4 XMB9} {nbias XMB2 XMB5 XMB10}
        {x1_nmirror Xx1/XMNI Xx1/XMNCI | Xx1/XMNO1 Xx1/XMNCO1 | Xx1/XMNO2 Xx1/XMNCO2 | Xx1/XMNT Xx1/XMNCT | Xx1/XMSI Xx1/XMSCI | Xx1/XMSO Xx1/XMSCO}
        {x2_nmirror Xx2/XMNI Xx2/XMNCI | Xx2/XMNO1 Xx2/XMNCO1 | Xx2/XMNO2 Xx2/XMNCO2}
    }
    {
        {x1_ploop Xx1/XM2 Xx1/XM4} {x1_nbias Xx1/XMK Xx1/XMFK ?Xx1/XMCC XMB1 XMB3 XMB7 XMB12}
        {x1_follower Xx1/XMF} {x1_loop_n Xx1/XM1 Xx1/XM3}
        {x2_loop_n Xx2/XM1 Xx2/XM3} {x2_ploop Xx2/XM2 Xx2/XM4}
        {x2_nbias Xx2/XMK Xx2/XMFK ?Xx2/XMCC} {x2_follower Xx2/XMF}
    }
    {
        {pbias XMB6 XMB11 XMB8}
        {x1_pmirror Xx1/XMPI Xx1/XMPCI | Xx1/XMPO1 Xx1/XMPCO1 | Xx1/XMPO2 Xx1/XMPCO2 | Xx1/XMPT Xx1/XMPCT | Xx1/XMRI Xx1/XMRCI | Xx1/XMRO Xx1/XMRCO | Xx1/XMS}
        {x2_pmirror Xx2/XMS | Xx2/XMPI Xx2/XMPCI | Xx2/XMPO1 Xx2/XMPCO1 | Xx2/XMPO2 Xx2/XMPCO2}
        {well_capacitor ?XMW}
    }
    {
        {lead XML} {resistors XRP XRN XRWP XRWN}
    }
}
# Even counts keep both ends of a resistor towards the rows below
segments {XRP 16 XRN 16 XRWN 22 XRWP 22}
capacitors {XCN top}
