* res_array with plain resistors only, for the resistor-noise tests
.subckt res_array R1A R1B SUB
R0 R1A R1B 100k
.ends res_array
