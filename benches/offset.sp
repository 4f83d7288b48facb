* Legramp residual offset after auto-zero, one mismatch sample
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin=0.80 span=4m slope=0.6e3 ramp_begin=1u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* PHASES
VAZ az_in 0 PWL(0 0 50n 0 51n {vdd} 850n {vdd} 851n 0)
VSMP smp_in 0 PWL(0 0 50n 0 51n {vdd} 900n {vdd} 901n 0)
VCMP cmp_in 0 PWL(0 0 950n 0 951n {vdd})
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver
VTEST test 0 0

* FINE RAMP
* 0.6 mV/us from 4 mV below the input to 4 mV above, so the decision lags the ramp by about 0.05 mV
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VRAMP ramp_source 0 PWL(0 {vin - span} {ramp_begin} {vin - span} {ramp_begin + 2*span/slope} {vin + span})
XLINE ramp_source ramp 0 legramp_ramp_line
XCHANNEL vin vin ramp ibias az smp cmp ramp_en test out vdd 0 legramp_channel
XLOAD out decision vdd 0 legramp_decision_load

.control
tran 2n 15u
let half = vdd/2
meas tran out_end find v(out) at=15u
if out_end < half
  echo "offset: out never rose over the fine ramp"
  quit 1
end
meas tran t_compare when v(cmp)=half rise=1
meas tran vin_sampled find v(xchannel.xstrip.vs) at=895n

* trip is the last time out was low, so a glitch at compare start is not taken for the decision
let late = time gt (t_compare + 100n)
let t_trip = vecmax(time * late * (v(out) lt half))
meas tran ramp_at_trip find v(ramp) at=$&t_trip
let offset_mv = (ramp_at_trip - vin_sampled) * 1000
print offset_mv
.endc
.end
