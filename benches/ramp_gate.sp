* Legramp ramp gate on-resistance over the ramp range, compare phase
.include $ROOT/benches/lib/phase_driver.spice

.param vqp=0.55 vs_level=0.80

* SUPPLY AND PHASES
* compare phase: cmp high, smp and az low, each through its phase driver
VDD vdd 0 {vdd}
VCMP cmp_in 0 {vdd}
VSMP smp_in 0 0
VAZ az_in 0 0
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDAZ az_in az vdd 0 legramp_phase_driver

* GATE UNDER TEST
* x sits at a quiescent point and the open input gate at mid-range; bp is forced 1 mV below the ramp,
* so the current through the force source is the gate's conductance times 1 mV
VX x 0 {vqp}
VVS vs 0 {vs_level}
VRAMP ramp 0 0.8
BBP bp 0 V = v(ramp) - 1m
XPHASES smp cmp az smp_b cmp_b az_b vdd 0 legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd 0 legramp_sample

.control
dc vramp 0.30 1.30 5m

* the gate must carry current from the ramp into bp at every level
let gate_current = i(bbp)
if vecmin(gate_current) <= 0
  echo "ramp_gate: no current from the ramp into bp at some level"
  quit 1
end
let resistance_kohm = 1e-3/gate_current/1000
let ramp_gate_kohm = vecmax(resistance_kohm)
let worst_level_v = vecmax(v(ramp)*(resistance_kohm ge ramp_gate_kohm))
let best_kohm = vecmin(resistance_kohm)
print ramp_gate_kohm worst_level_v best_kohm
.endc
.end
