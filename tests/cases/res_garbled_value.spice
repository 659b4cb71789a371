* res_array with an instance whose length is no number, for the resistor-noise tests
.subckt res_array R1A R1B SUB
X0 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.5
X1 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=ten
.ends res_array
