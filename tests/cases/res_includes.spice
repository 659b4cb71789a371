* res_array that includes another file, for the resistor-noise tests
.include res_single.spice
.subckt res_top R1A R1B SUB
X0 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.5
.ends res_top
