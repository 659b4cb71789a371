Mirror pair current ratio at matched drain voltage

* D1 is the diode with 2 uA into it, D2 is held at the diode's voltage
xdut d1 d2 0 0 d1 0 mirror_pair
iin 0 d1 dc 2u
ehold hold 0 d1 0 1
vout hold d2 dc 0

.control
op
let ratio = i(vout) / 2u
let ratio_error_pct = 100 * (ratio - 1)
print ratio ratio_error_pct
let vgs = v(d1)

* gm/ID of the diode from a 1 % step in its current
alter iin dc = 2.02u
op
let gm_id = ln(1.01) / (v(d1) - op1.vgs)
print gm_id
.endc
.end
