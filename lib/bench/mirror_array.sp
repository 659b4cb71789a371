PMOS mirror array current ratios at matched drain voltage

* M8 (D4) is the diode with 2 uA out of it; M1, M2, M3 and M9 (D1, D2, D3,
* D5) are held at the diode's voltage. Every source and the well are at VDD.
vdd vdd 0 dc {vdd}
xdut d1 d2 d3 d4 d5 vdd vdd vdd vdd vdd d4 vdd mirror_pair_pmos5
iin d4 0 dc 2u
ehold hold 0 d4 0 1
vm1 d1 hold dc 0
vm2 d2 hold dc 0
vm3 d3 hold dc 0
vm9 d5 hold dc 0

.control
op
let ratio_m1 = i(vm1) / 2u
let ratio_m2 = i(vm2) / 2u
let ratio_m3 = i(vm3) / 2u
let ratio_m9 = i(vm9) / 2u
print ratio_m1 ratio_m2 ratio_m3 ratio_m9

* worst of the four is judged
let error_m1 = 100 * (ratio_m1 - 1)
let error_m2 = 100 * (ratio_m2 - 1)
let error_m3 = 100 * (ratio_m3 - 1)
let error_m9 = 100 * (ratio_m9 - 1)
echo ratio_error_pct = $&error_m1
echo ratio_error_pct = $&error_m2
echo ratio_error_pct = $&error_m3
echo ratio_error_pct = $&error_m9
let vsg = v(vdd) - v(d4)

* gm/ID of the diode from a 1 % step in its current
alter iin dc = 2.02u
op
let gm_id = ln(1.01) / (v(vdd) - v(d4) - op1.vsg)
print gm_id
.endc
.end
