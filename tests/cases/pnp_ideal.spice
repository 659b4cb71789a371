* Ideal stand-ins for the PNP array, for the delta-VBE bench's own tests
* Emitter-base diodes with saturation currents in the ratio of the units, so
* delta-VBE is exactly VT ln(IS8 / IS1) at any temperature.
.model unit d is=1e-16 n=1 rs=0
.model eight d is=8e-16 n=1 rs=0
.model four d is=4e-16 n=1 rs=0

.subckt ideal_ratio8 E1 E8 E3 B C
d1 E1 B unit
d8 E8 B eight
d3 E3 B unit
.ends

.subckt ideal_ratio4 E1 E8 E3 B C
d1 E1 B unit
d8 E8 B four
d3 E3 B unit
.ends

.subckt ideal_swapped E1 E8 E3 B C
d1 E1 B eight
d8 E8 B unit
d3 E3 B unit
.ends

.subckt ideal_garbled E1 E8 B C
d1 E1 B unit
d8 E8 B eight
.ends
