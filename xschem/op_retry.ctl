* Operating point, solved again with another gmin where ngspice in signoff's
* compatibility mode lands on a false point. Such a point has a node of the
* mirror's degeneration or of RT at kilovolts, and shows as VA - VB above
* 1.5 mV, VREF - VCORE above 0.5 mV, no branch current, or P still high
* with the start-up holding the core near its trip. Of the solver's settings
* only gmin can be set back afterwards, and noopiter or gminsteps left set
* made later points false. R1's replica carries 1 uA, so R1's drop over the
* replica's is the branch current in uA.
op
let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or v(xdut.p) gt 0.9
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-14
  option gmin = 1e-14
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or v(xdut.p) gt 0.9
end
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-13
  option gmin = 1e-13
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or v(xdut.p) gt 0.9
end
if false_point
  echo bench: a false operating point, solved again with a gmin of 1e-11
  option gmin = 1e-11
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let false_point = abs(v(xdut.a) - v(xdut.b)) gt 1.5m or abs(v(vref) - v(vcore)) gt 0.5m or ibranch_ua lt 1.01 or v(xdut.p) gt 0.9
end
