* res_array whose first port pair is the longer resistor, for the resistor-noise tests
.subckt res_array R2A R2B R1A R1B SUB
X0 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 R2B R2A SUB sky130_fd_pr__res_xhigh_po_0p35 l=30
.ends res_array
