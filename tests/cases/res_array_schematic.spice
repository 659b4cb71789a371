* res_array in the form of our schematic netlists, for the resistor-noise tests
.subckt res_array R1A R1B R2A R2B R3A R3B SUB
XR1 R1A R1B SUB sky130_fd_pr__res_xhigh_po w=0.35 l=10
XR2 R2A R2B SUB sky130_fd_pr__res_xhigh_po
+ w=0.35 l = 10 m=2
XR3 R3A R3B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1 mult=1 $ kit wrapper
.ends res_array
