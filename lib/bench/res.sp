Resistor array R2/R1 at 3 uA per unit

* B ends and SUB at ground. R1's two parallel units take 3 uA each.
xdut rs1a 0 rs2a 0 r1a 0 r2a 0 rs3a 0 rs4a 0 rs5a 0 0 res_array
i1 0 r1a dc 6e-6
i2 0 r2a dc 3e-6

.control
op
let r1_kohm = v(r1a) / 6e-6 / 1000
let r2_kohm = v(r2a) / 3e-6 / 1000
let r2_over_r1 = r2_kohm / r1_kohm
print r1_kohm r2_kohm r2_over_r1
.endc
.end
