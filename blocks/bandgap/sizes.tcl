# Written by gmid/size.tcl from blocks/bandgap/roles.tcl and the tables of make gmid; do not edit

devices {
    M5 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 87.93 fingers 9 finger_w 9.77 id 1.477e-6 gmid 13 degeneration 0}
    M6 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 87.93 fingers 9 finger_w 9.77 id 1.477e-6 gmid 13 degeneration 0}
    M10 {kind nfet_01v8 l 16 stack 1 unit 16 w 106 fingers 11 finger_w 9.637 id 1.477e-6 gmid 22 degeneration 0.05 rs 3.385e+04}
    M11 {kind nfet_01v8 l 16 stack 1 unit 16 w 106 fingers 11 finger_w 9.637 id 1.477e-6 gmid 22 degeneration 0.05 rs 3.385e+04}
    M7 {kind nfet_01v8 l 16 stack 1 unit 16 w 220.4 fingers 22 finger_w 10.02 id 3.03e-6 gmid 22 degeneration 0.05 rs 1.65e+04}
    M1 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.7 fingers 13 finger_w 9.826 id 3.03e-6 gmid 15 degeneration 0.05 rs 1.65e+04}
    M2 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.7 fingers 13 finger_w 9.826 id 3.03e-6 gmid 15 degeneration 0.05 rs 1.65e+04}
    M3 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.7 fingers 13 finger_w 9.826 id 3.03e-6 gmid 15 degeneration 0.05 rs 1.65e+04}
    M8 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.7 fingers 13 finger_w 9.826 id 3.03e-6 gmid 15 degeneration 0.05 rs 1.65e+04}
    M9 {kind pfet_01v8 l 12 stack 1 unit 12 w 124.5 fingers 12 finger_w 10.38 id 2.954e-6 gmid 15 degeneration 0.05 rs 1.693e+04}
}

resistors {
    R1 {value 1.798e+04 width 5.73}
    R2 {value 1.711e+05 width 5.73}
    RF {value 5e+07 width 0.35}
    RS10 {value 3.385e+04 width 5.73}
    RS11 {value 3.385e+04 width 5.73}
    RS7 {value 1.65e+04 width 5.73}
    RS1 {value 1.65e+04 width 5.73}
    RS2 {value 1.65e+04 width 5.73}
    RS3 {value 1.65e+04 width 5.73}
    RS8 {value 1.65e+04 width 5.73}
    RS9 {value 1.693e+04 width 5.73}
}

capacitors {CF 20e-12 CC 5.436e-11}
pnp {units 1 ratio 8 current 3.03e-06}
