* Operating point, solved again with another gmin where ngspice in signoff's
* compatibility mode lands on a false point. Such a point has a node of the
* mirror's degeneration or of RT at kilovolts, and shows as VA - VB above
* 1.5 mV, VREF - VCORE above 0.5 mV, no branch current, or P still high
* with the start-up holding the core near its trip. On the extracted netlist
* the temperature sweep also landed once on a state with 12 uA in the
* branch and VREF at 1.67 V (ff, 22 C), which no start-up run reached, so a
* branch current above 8 uA, 2.6 times nominal, counts as false too, as
* does a VCORE within 0.1 V of Q3's emitter, which leaves R2 without M3's
* current (VCORE at 0.38 V in one mismatch sample at 27 C). Of
* the solver's settings only gmin can be set back afterwards, and noopiter
* or gminsteps left set made later points false. R1's replica carries
* 1 uA, so R1's drop over the replica's is the branch current in uA.
op
let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or ibranch_ua gt 8 or v(vcore) - v(xdut.e3) lt 0.1 or v(xdut.p) gt 0.9
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-14
  option gmin = 1e-14
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or ibranch_ua gt 8 or v(vcore) - v(xdut.e3) lt 0.1 or v(xdut.p) gt 0.9
end
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-13
  option gmin = 1e-13
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or ibranch_ua gt 8 or v(vcore) - v(xdut.e3) lt 0.1 or v(xdut.p) gt 0.9
end
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-11
  option gmin = 1e-11
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or ibranch_ua gt 8 or v(vcore) - v(xdut.e3) lt 0.1 or v(xdut.p) gt 0.9
end
