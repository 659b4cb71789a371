* One res_xhigh_po of about 100 kOhm, for the resistor-noise tests
.subckt res_array R1A R1B SUB
X0 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.5
Cw0 R1A SUB 6.2e-16
Cw1 R1B SUB 6.2e-16
.ends res_array
