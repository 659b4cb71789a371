* res_array in the form of Magic's extraction, for the resistor-noise tests
* R1 and R2 are 10 and 30 um in series in both orders, R3 and R4 are 20 and
* 40 um in parallel in both orders
.subckt res_array R1A R1B R2A R2B R3A R3B R4A R4B SUB
X0 a_n310_1240# R1A SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 R1B a_n310_1240# SUB sky130_fd_pr__res_xhigh_po_0p35 l=30
X2 a_690_5240# R2A SUB sky130_fd_pr__res_xhigh_po_0p35 l=30
X3 R2B a_690_5240# SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
X4 R3B R3A SUB sky130_fd_pr__res_xhigh_po_0p35 l=20
X5 R3B R3A SUB sky130_fd_pr__res_xhigh_po_0p35 l=40
X6 R4B R4A SUB sky130_fd_pr__res_xhigh_po_0p35 l=40
X7 R4B R4A SUB sky130_fd_pr__res_xhigh_po_0p35 l=20
Cw0 R1A SUB 6.2306e-16
Cw1 R1B SUB 6.2306e-16
Cw2 a_n310_1240# SUB 4.1e-16
Cw3 R2A SUB 6.2374e-16
Cw4 R2B SUB 6.2374e-16
Cw5 a_690_5240# SUB 4.1e-16
Cw6 R3A SUB 7.5e-16
Cw7 R3B SUB 7.5e-16
Cw8 R4A SUB 7.5e-16
Cw9 R4B SUB 7.5e-16
.ends res_array
