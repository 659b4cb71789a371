.control
set num_threads=1

* One operating point a degree, each solved afresh, because a DC sweep
* carried from point to point lands on false points now and then. Where
* every setting of gmin gives a false point, VDD is ramped from 0 V in
* 20 mV steps and the ramp's last point is taken. A point that is still
* false is left out, and bench/tempsweep.tcl solves it in a run of its own.
echo temp vref vcore ibranch > tempsweep.txt
let temperature = -40
while temperature lt 125.5
  option temp = $&temperature
  option gmin = 1e-12
@op_retry@
  let vref_now = v(vref)
  let vcore_now = v(vcore)
  if false_point
    echo bench: a false operating point, found again by ramping VDD
    let supply = v(vdd)
    dc vdd 0 $&supply 20m
    let last = length(v(vref)) - 1
    let ibranch_ua = (v(xdut.b)[last] - v(xdut.e8)[last]) / v(r1_replica)[last]
    let false_point = abs(v(xdut.a)[last] - v(xdut.b)[last]) gt 1.5m or abs(v(vref)[last] - v(vcore)[last]) gt 0.5m or ibranch_ua lt 1.01 or ibranch_ua gt 8 or v(vcore)[last] - v(xdut.e3)[last] lt 0.1 or v(xdut.p)[last] gt 0.9
    let vref_now = v(vref)[last]
    let vcore_now = v(vcore)[last]
  end
  if false_point
    echo bench: no true operating point at $&temperature C
  else
    let ibranch = ibranch_ua * 1e-6
    echo $&temperature $&vref_now $&vcore_now $&ibranch >> tempsweep.txt
  end
  let temperature = temperature + 1
end
.endc
