* res_array without a substrate port, for the resistor-noise tests
.subckt res_array R1A R1B
X0 R1B R1A 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.5
.ends res_array
