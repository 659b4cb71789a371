* res_array with a dummy whose ends float, for the resistor-noise tests
.subckt res_array R1A R1B SUB
X0 R1B R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.5
X1 a_410_90# a_410_2790# SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.5
Cw0 a_410_90# SUB 1.2e-16
.ends res_array
