* Legramp test mux signal gate on-resistance over the input range
.param vtest_level=0.80

* SUPPLY AND SELECT
* test low: the signal gate passes vin to vs, the test gate holds vtest off
VDD vdd 0 {vdd}
VTESTSEL test 0 0
VVTEST vtest 0 {vtest_level}

* GATE UNDER TEST
* vs is forced 1 mV under vin, so the current through the force source is the gate's conductance
* times 1 mV
VVIN vin 0 0.8
BVS vs 0 V = v(vin) - 1m
XTESTMUX vin vtest test vs vdd 0 legramp_testmux

.control
dc vvin 0.30 1.30 5m

let gate_current = i(bvs)
if vecmin(gate_current) <= 0
  echo "testmux_gate: no current from vin into vs at some level"
  quit 1
end
let resistance_kohm = 1e-3/gate_current/1000
let testmux_gate_kohm = vecmax(resistance_kohm)
let worst_level_v = vecmax(v(vin)*(resistance_kohm ge testmux_gate_kohm))
let best_kohm = vecmin(resistance_kohm)
print testmux_gate_kohm worst_level_v best_kohm
.endc
.end
