# Written by gmid/size.tcl from blocks/bandgap/roles.tcl and the tables of make gmid; do not edit

devices {
    M5 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 90 fingers 10 finger_w 9 id 1.515e-06 gmid 13 degeneration 0}
    M6 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 90 fingers 10 finger_w 9 id 1.515e-06 gmid 13 degeneration 0}
    M10 {kind nfet_01v8 l 16 stack 1 unit 16 w 108 fingers 10 finger_w 10.8 id 1.515e-06 gmid 22 degeneration 0.054 rs 3.596e+04}
    M11 {kind nfet_01v8 l 16 stack 1 unit 16 w 108 fingers 10 finger_w 10.8 id 1.515e-06 gmid 22 degeneration 0.054 rs 3.596e+04}
    M7 {kind nfet_01v8 l 16 stack 1 unit 16 w 220.44 fingers 22 finger_w 10.02 id 3.03e-06 gmid 22 degeneration 0.054 rs 1.798e+04}
    M1 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.68 fingers 12 finger_w 10.64 id 3.03e-06 gmid 15 degeneration 0.054 rs 1.798e+04}
    M2 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.68 fingers 12 finger_w 10.64 id 3.03e-06 gmid 15 degeneration 0.054 rs 1.798e+04}
    M3 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.68 fingers 12 finger_w 10.64 id 3.03e-06 gmid 15 degeneration 0.054 rs 1.798e+04}
    M8 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.68 fingers 12 finger_w 10.64 id 3.03e-06 gmid 15 degeneration 0.054 rs 1.798e+04}
    M9 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.68 fingers 12 finger_w 10.64 id 3.03e-06 gmid 15 degeneration 0.054 rs 1.798e+04}
}

resistors {
    R1 {value 17980 width 5.73 units 4}
    R2 {value 170810 width 5.73 units 38}
    RS10 {value 35960 width 5.73 units 8}
    RS11 {value 35960 width 5.73 units 8}
    RS7 {value 17980 width 5.73 units 4}
    RS1 {value 17980 width 5.73 units 4}
    RS2 {value 17980 width 5.73 units 4}
    RS3 {value 17980 width 5.73 units 4}
    RS8 {value 17980 width 5.73 units 4}
    RS9 {value 17980 width 5.73 units 4}
    RF {value 1.5e+08 width 0.35}
}

capacitors {CF 2.5e-11 CC 3.8e-11}
pnp {units 1 ratio 8 current 3.03e-06}
