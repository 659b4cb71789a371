* Netlists of two existing res_array sets, written by lib/res_array.tcl at commit fb15904, before 'lengths'; tests/res_netlist_test.tcl compares the generator's netlists with the lines below this one
* res_array, written by lib/res_array.tcl from its parameters
*   kit = sky130
*   width = 1.41
*   length = 10.0
*   units = 27
*   dummies = 1
*   resistors = RS1 series 1 RS2 series 2 R1 parallel {7 20} R2 series {3-6 8-19 21-24} RS3 series 25 RS4 series 26 RS5 series 27
*   matched = R1 R2
.subckt res_array RS1A RS1B RS2A RS2B R1A R1B R2A R2B RS3A RS3B RS4A RS4B RS5A RS5B SUB
XDUMMY_L1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS1_1 RS1B RS1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS2_2 RS2B RS2A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_3 R2_1 R2A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_4 R2_1 R2_2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_5 R2_3 R2_2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_6 R2_3 R2_4 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR1_7 R1B R1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_8 R2_5 R2_4 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_9 R2_5 R2_6 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_10 R2_7 R2_6 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_11 R2_7 R2_8 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_12 R2_9 R2_8 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_13 R2_9 R2_10 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_14 R2_11 R2_10 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_15 R2_11 R2_12 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_16 R2_13 R2_12 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_17 R2_13 R2_14 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_18 R2_15 R2_14 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_19 R2_15 R2_16 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR1_20 R1B R1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_21 R2_17 R2_16 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_22 R2_17 R2_18 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_23 R2_19 R2_18 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_24 R2_19 R2B SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS3_25 RS3B RS3A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS4_26 RS4B RS4A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS5_27 RS5B RS5A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_R1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
.ends res_array
* res_array_descending, written by lib/res_array.tcl from its parameters
*   kit = sky130
*   width = 1.41
*   length = 10.0
*   units = 29
*   dummies = 3
*   resistors = R1 parallel {20 7} R2 series {24-21 19-8 6-3} RS1 series 1 RS2 series 2
*   matched = R2 R1
.subckt res_array_descending R1A R1B R2A R2B RS1A RS1B RS2A RS2B SUB
XDUMMY_L1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_L2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_L3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS1_1 RS1B RS1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XRS2_2 RS2B RS2A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_3 R2_19 R2B SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_4 R2_19 R2_18 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_5 R2_17 R2_18 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_6 R2_17 R2_16 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR1_7 R1B R1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_8 R2_15 R2_16 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_9 R2_15 R2_14 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_10 R2_13 R2_14 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_11 R2_13 R2_12 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_12 R2_11 R2_12 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_13 R2_11 R2_10 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_14 R2_9 R2_10 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_15 R2_9 R2_8 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_16 R2_7 R2_8 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_17 R2_7 R2_6 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_18 R2_5 R2_6 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_19 R2_5 R2_4 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR1_20 R1B R1A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_21 R2_3 R2_4 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_22 R2_3 R2_2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_23 R2_1 R2_2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XR2_24 R2_1 R2A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_U25 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_U26 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_U27 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_U28 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_U29 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_R1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_R2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
XDUMMY_R3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
.ends res_array_descending
