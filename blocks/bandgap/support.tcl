# Sizes of the bandgap's start-up, X preset, power-good and filter switch, in um

devices {
    SF   {kind pfet_01v8_lvt l 0.35 stack 1 unit 0.35 w 1 fingers 1 finger_w 1}
    MR   {kind pfet_01v8 l 12 stack 1 unit 12 w 4 fingers 1 finger_w 4}
    MT   {kind nfet_01v8 l 2 stack 1 unit 2 w 1 fingers 1 finger_w 1}
    MSU  {kind nfet_01v8 l 1 stack 1 unit 1 w 1 fingers 1 finger_w 1}
    MXD  {kind nfet_01v8 l 12 stack 1 unit 12 w 41.06 fingers 4 finger_w 10.265}
    SX   {kind nfet_01v8 l 0.5 stack 1 unit 0.5 w 1 fingers 1 finger_w 1}
    MPT1 {kind pfet_01v8 l 12 stack 1 unit 12 w 2 fingers 1 finger_w 2}
    MPA1 {kind pfet_01v8_lvt l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MPB1 {kind pfet_01v8_lvt l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MNA1 {kind nfet_01v8 l 8 stack 1 unit 8 w 10 fingers 5 finger_w 2}
    MNB1 {kind nfet_01v8 l 8 stack 1 unit 8 w 12 fingers 6 finger_w 2}
    MPT2 {kind pfet_01v8 l 12 stack 1 unit 12 w 2 fingers 1 finger_w 2}
    MPA2 {kind pfet_01v8_lvt l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MPB2 {kind pfet_01v8_lvt l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MNB2 {kind nfet_01v8 l 8 stack 1 unit 8 w 10 fingers 5 finger_w 2}
    MNA2 {kind nfet_01v8 l 8 stack 1 unit 8 w 12 fingers 6 finger_w 2}
    MHS  {kind pfet_01v8 l 12 stack 1 unit 12 w 2 fingers 1 finger_w 2}
    MHD  {kind nfet_01v8 l 4 stack 1 unit 4 w 2 fingers 1 finger_w 2}
    MHQ  {kind nfet_01v8 l 4 stack 1 unit 4 w 2 fingers 1 finger_w 2}
    MHT  {kind nfet_01v8 l 4 stack 1 unit 4 w 2 fingers 1 finger_w 2}
    MHA  {kind nfet_01v8 l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MHB  {kind nfet_01v8 l 4 stack 1 unit 4 w 4 fingers 1 finger_w 4}
    MHL1 {kind pfet_01v8 l 4 stack 1 unit 4 w 2 fingers 1 finger_w 2}
    MHL2 {kind pfet_01v8 l 4 stack 1 unit 4 w 2 fingers 1 finger_w 2}
    MHP  {kind pfet_01v8 l 0.5 stack 1 unit 0.5 w 2 fingers 1 finger_w 2}
    MHN  {kind nfet_01v8 l 2 stack 1 unit 2 w 0.42 fingers 1 finger_w 0.42}
    MD   {kind pfet_01v8 l 60 stack 3 unit 20 w 1 fingers 1 finger_w 1}
    MR1  {kind nfet_01v8 l 0.5 stack 1 unit 0.5 w 0.42 fingers 1 finger_w 0.42}
    MR2  {kind nfet_01v8 l 0.5 stack 1 unit 0.5 w 0.42 fingers 1 finger_w 0.42}
    MR3  {kind nfet_01v8 l 0.5 stack 1 unit 0.5 w 0.42 fingers 1 finger_w 0.42}
    MBP1 {kind pfet_01v8 l 1 stack 1 unit 1 w 0.84 fingers 1 finger_w 0.84}
    MBN1 {kind nfet_01v8 l 1 stack 1 unit 1 w 0.42 fingers 1 finger_w 0.42}
    MBP2 {kind pfet_01v8 l 0.5 stack 1 unit 0.5 w 0.84 fingers 1 finger_w 0.84}
    MBN2 {kind nfet_01v8 l 0.5 stack 1 unit 0.5 w 0.42 fingers 1 finger_w 0.42}
}

resistors {
    RT  {width 0.35 length 182 units 5}
    RP  {width 0.35 length 184 units 7}
    RSU {width 0.35 length 60 units 1}
    RXD {width 0.35 length 9.8 units 1}
    RH  {width 0.35 length 107 units 2}
}

capacitors {
    CD {w 34.5 l 34.5 count 1}
}
