# Devices and nets of the bandgap, read by blocks/bandgap/parts.tcl

ports {VDD VSS VREF VCORE}

# NAME {type nets}: mos {d g s b}, res {p m b} drawn as its series units
# from p to m, pnp {c b e} with its units (single or ratio), cap {top
# bottom}. A size is looked up by NAME in sizes.tcl, then in support.tcl.
devices {
    RS1 {res {p VDD m s1 b VSS}}
    M1  {mos {d a g g s s1 b VDD}}
    RS2 {res {p VDD m s2 b VSS}}
    M2  {mos {d b g g s s2 b VDD}}
    RS3 {res {p VDD m s3 b VSS}}
    M3  {mos {d VCORE g g s s3 b VDD}}
    RS8 {res {p VDD m s8 b VSS}}
    M8  {mos {d g g g s s8 b VDD}}
    RS9 {res {p VDD m s9 b VSS}}
    M9  {mos {d tail g g s s9 b VDD}}

    Q1  {pnp {c VSS b VSS e a} single}
    R1  {res {p b m e8 b VSS}}
    Q8  {pnp {c VSS b VSS e e8} ratio}
    R2  {res {p VCORE m e3 b VSS}}
    Q3  {pnp {c VSS b VSS e e3} single}

    M5  {mos {d y g a s tail b tail}}
    M6  {mos {d x g b s tail b tail}}
    M10 {mos {d y g y s s10 b VSS}}
    RS10 {res {p s10 m VSS b VSS}}
    M11 {mos {d x g y s s11 b VSS}}
    RS11 {res {p s11 m VSS b VSS}}
    M7  {mos {d g g x s s7 b VSS}}
    RS7 {res {p s7 m VSS b VSS}}
    CC  {cap {top x bottom VSS}}

    RF  {res {p VCORE m VREF b VSS}}
    CF  {cap {top VREF bottom VSS}}
    SF  {mos {d VREF g sfg s VCORE b VCORE}}

    MR  {mos {d t g g s VDD b VDD}}
    RT  {res {p t m VSS b VSS}}
    MT  {mos {d p g t s VSS b VSS}}
    RP  {res {p VDD m p b VSS}}
    RSU {res {p VDD m su b VSS}}
    MSU {mos {d su g p s xd b VSS}}
    MXD {mos {d xd g xd s sxd b VSS}}
    RXD {res {p sxd m VSS b VSS}}
    SX  {mos {d x g p s xd b VSS}}

    MPT1 {mos {d ct1 g g s VDD b VDD}}
    MPA1 {mos {d da1 g a s ct1 b ct1}}
    MPB1 {mos {d o1 g b s ct1 b ct1}}
    MNA1 {mos {d da1 g da1 s VSS b VSS}}
    MNB1 {mos {d o1 g da1 s VSS b VSS}}
    MPT2 {mos {d ct2 g g s VDD b VDD}}
    MPA2 {mos {d o2 g a s ct2 b ct2}}
    MPB2 {mos {d db2 g b s ct2 b ct2}}
    MNB2 {mos {d db2 g db2 s VSS b VSS}}
    MNA2 {mos {d o2 g db2 s VSS b VSS}}
    MHS  {mos {d hd g g s VDD b VDD}}
    MHD  {mos {d hd g hd s VSS b VSS}}
    MHQ  {mos {d q g hd s VSS b VSS}}
    RH   {res {p VDD m q b VSS}}
    MHT  {mos {d ht g hd s VSS b VSS}}
    MHA  {mos {d hc g VCORE s ht b VSS}}
    MHB  {mos {d hm g q s ht b VSS}}
    MHL1 {mos {d hm g hm s VDD b VDD}}
    MHL2 {mos {d hc g hm s VDD b VDD}}
    MHP  {mos {d hb g hc s VDD b VDD}}
    MHN  {mos {d hb g hc s VSS b VSS}}
    MD   {mos {d dly g g s VDD b VDD}}
    CD   {cap {top dly bottom VSS}}
    MR1  {mos {d dly g o1 s VSS b VSS}}
    MR2  {mos {d dly g o2 s VSS b VSS}}
    MR3  {mos {d dly g hb s VSS b VSS}}
    MBP1 {mos {d dlyb g dly s VDD b VDD}}
    MBN1 {mos {d dlyb g dly s VSS b VSS}}
    MBP2 {mos {d sfg g dlyb s VDD b VDD}}
    MBN2 {mos {d sfg g dlyb s VSS b VSS}}
}
