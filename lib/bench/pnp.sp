PNP array delta-VBE at 2 uA per side

* E3 and the base at ground, so Q3 is off and the collector is the substrate
xdut e1 e8 0 0 0 pnp_array
i1 0 e1 dc 2u
i8 0 e8 dc 2u

* circuit temperature in C, for VT
btemp tc 0 v=temper
rtemp tc 0 1meg

.control
op
let vt = 1.380649e-23 * (v(tc) + 273.15) / 1.602176634e-19
let dvbe_ratio = (v(e1) - v(e8)) / (vt * ln(8))
print dvbe_ratio
.endc
.end
