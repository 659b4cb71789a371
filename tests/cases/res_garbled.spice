* A resistor array netlist broken on purpose: an unknown device and no .ends
.subckt res_garbled RS1A RS1B RS2A RS2B R1A R1B R2A R2B RS3A RS3B RS4A RS4B RS5A RS5B SUB
XR1_7 R1B R1A SUB sky130_fd_pr__res_xhigh_po_1p40 l=10.000
XR2_3 R2B R2A SUB sky130_fd_pr__res_xhigh_po_1p41 l=10.000
