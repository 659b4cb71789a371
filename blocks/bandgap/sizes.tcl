# Written by gmid/size.tcl from blocks/bandgap/roles.tcl and the tables of make gmid; do not edit

devices {
    M5 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 90.2 fingers 10 finger_w 9.02 id 1.515e-06 gmid 13 degeneration 0}
    M6 {kind pfet_01v8_lvt l 16 stack 1 unit 16 w 90.2 fingers 10 finger_w 9.02 id 1.515e-06 gmid 13 degeneration 0}
    M10 {kind nfet_01v8 l 12 stack 1 unit 12 w 81.08 fingers 8 finger_w 10.135 id 1.515e-06 gmid 22 degeneration 0.054 rs 35958.9}
    M11 {kind nfet_01v8 l 12 stack 1 unit 12 w 81.08 fingers 8 finger_w 10.135 id 1.515e-06 gmid 22 degeneration 0.054 rs 35958.9}
    M7 {kind nfet_01v8 l 12 stack 1 unit 12 w 164.24 fingers 16 finger_w 10.265 id 3.031e-06 gmid 22 degeneration 0.054 rs 17979.4}
    M1 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.62 fingers 12 finger_w 10.635 id 3.031e-06 gmid 15 degeneration 0.054 rs 17979.4}
    M2 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.62 fingers 12 finger_w 10.635 id 3.031e-06 gmid 15 degeneration 0.054 rs 17979.4}
    M3 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.62 fingers 12 finger_w 10.635 id 3.031e-06 gmid 15 degeneration 0.054 rs 17979.4}
    M8 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.62 fingers 12 finger_w 10.635 id 3.031e-06 gmid 15 degeneration 0.054 rs 17979.4}
    M9 {kind pfet_01v8 l 12 stack 1 unit 12 w 127.62 fingers 12 finger_w 10.635 id 3.031e-06 gmid 15 degeneration 0.054 rs 17979.4}
}

resistors {
    R1 {value 17979.4 width 5.73 units 4}
    R2 {value 173385 width 5.73 units 39 short 7.230}
    RS10 {value 35958.9 width 5.73 units 8}
    RS11 {value 35958.9 width 5.73 units 8}
    RS7 {value 17979.4 width 5.73 units 4}
    RS1 {value 17979.4 width 5.73 units 4}
    RS2 {value 17979.4 width 5.73 units 4}
    RS3 {value 17979.4 width 5.73 units 4}
    RS8 {value 17979.4 width 5.73 units 4}
    RS9 {value 17979.4 width 5.73 units 4}
    RF {value 2.173e+08 width 0.35}
}

capacitors {CF 2e-11 CC 4.436e-11}
pnp {units 1 ratio 8 current 3.031e-06}
