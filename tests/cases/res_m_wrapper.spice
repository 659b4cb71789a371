* res_array with m on a fixed-width res_xhigh_po, for the resistor-noise tests
.subckt res_array R1A R1B SUB
X0 R1A R1B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10 m=2
.ends res_array
