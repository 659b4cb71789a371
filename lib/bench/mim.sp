MIM capacitor TOP to BOT at 1 MHz

* BOT and the shield at ground, so the source sees TOP's capacitance to BOT
* and to its surroundings, and none of BOT's own
xdut top 0 0 mim_cap
vtop top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vtop)) / (2 * pi * real(frequency)) * 1e12
print cap_pf
.endc
.end
