* Legramp hold node over a full-ramp compare phase with the ramp held at its start
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin=1.30 ramp_level=0.30

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* PHASES
* auto-zero from 50 to 850 ns, smp opens at 900 ns, compare from 950 ns for the 51.2 us of a full ramp
VAZ az_in 0 PWL(0 0 50n 0 51n {vdd} 850n {vdd} 851n 0)
VSMP smp_in 0 PWL(0 0 50n 0 51n {vdd} 900n {vdd} 901n 0)
VCMP cmp_in 0 PWL(0 0 950n 0 951n {vdd})
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver
VTEST test 0 0

* INPUT AND RAMP
* the top of the input range against the bottom of the ramp, so x sits at its lowest for the whole hold
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VRAMP ramp_source 0 {ramp_level}
XLINE ramp_source ramp 0 legramp_ramp_line
XCHANNEL vin vin ramp ibias az smp cmp ramp_en test out vdd 0 legramp_channel
XLOAD out decision vdd 0 legramp_decision_load

.control
save v(vdd) v(cmp) v(xchannel.xstrip.xcore.x)
tran 1n 52.2u 0 20n
let half = vdd/2
meas tran t_compare when v(cmp)=half rise=1
let late = time gt t_compare

* the run must show x taking the step from the sampled input to the ramp
let t_before = t_compare - 20n
let t_settled = t_compare + 200n
meas tran x_before find v(xchannel.xstrip.xcore.x) at=$&t_before
meas tran x_held find v(xchannel.xstrip.xcore.x) at=$&t_settled
let step_mv = (x_before - x_held)*1000
if step_mv < 200
  echo "hold: x did not fall at compare start"
  quit 1
end

* floor over the whole hold, drift from 200 ns into it, once bp has taken the ramp level
let x_floor_v = vecmin(v(xchannel.xstrip.xcore.x) + 10*(1 - late))
meas tran x_end find v(xchannel.xstrip.xcore.x) at=52.15u
let x_drift_mv = (x_end - x_held)*1000
print step_mv x_floor_v x_drift_mv
.endc
.end
