* Legramp auto-zero settling from the largest displacement a conversion leaves
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin_low=0.30 vin_high=1.30 ramp_level=0.80

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIASUP vdd ibias_up 2u
IBIASDN vdd ibias_down 2u

* PHASES
* a first conversion (auto-zero 50 to 850 ns, compare 950 to 2000 ns), then the next auto-zero from 2050 ns
VAZ az_in 0 PWL(0 0 50n 0 51n {vdd} 850n {vdd} 851n 0 2050n 0 2051n {vdd})
VSMP smp_in 0 PWL(0 0 50n 0 51n {vdd} 900n {vdd} 901n 0 2050n 0 2051n {vdd})
VCMP cmp_in 0 PWL(0 0 950n 0 951n {vdd} 2000n {vdd} 2001n 0)
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver
VTEST test 0 0

* BOTH DIRECTIONS
* The input moves full scale during the compare window, so the next sample leaves x displaced by
* alpha times 1 V, upwards in one channel and downwards in the other.
VINUP vin_source_up 0 PWL(0 {vin_low} 1.5u {vin_low} 1.51u {vin_high})
VINDN vin_source_down 0 PWL(0 {vin_high} 1.5u {vin_high} 1.51u {vin_low})
XCOLUP vin_source_up vin_up 0 legramp_column_source
XCOLDN vin_source_down vin_down 0 legramp_column_source
VRAMP ramp_source 0 {ramp_level}
XLINE ramp_source ramp 0 legramp_ramp_line
XUP vin_up vin_up ramp ibias_up az smp cmp ramp_en test out_up vdd 0 legramp_channel
XDOWN vin_down vin_down ramp ibias_down az smp cmp ramp_en test out_down vdd 0 legramp_channel
XLOADUP out_up decision_up vdd 0 legramp_decision_load
XLOADDN out_down decision_down vdd 0 legramp_decision_load

.control
tran 0.5n 4.05u
let half = vdd/2
meas tran t_autozero when v(az)=half rise=2
meas tran x_final_up find v(xup.xstrip.xcore.x) at=4.05u
meas tran x_final_down find v(xdown.xstrip.xcore.x) at=4.05u
meas tran x_start_up find v(xup.xstrip.xcore.x) at=2.04u
meas tran x_start_down find v(xdown.xstrip.xcore.x) at=2.04u
let late = time gt t_autozero
let t_up = vecmax(time * late * (abs(v(xup.xstrip.xcore.x) - x_final_up) gt 0.5m))
let t_down = vecmax(time * late * (abs(v(xdown.xstrip.xcore.x) - x_final_down) gt 0.5m))

* the run must show a real displacement in each direction
let shift_up_mv = (x_start_up - x_final_up) * 1000
let shift_down_mv = (x_start_down - x_final_down) * 1000
print shift_up_mv shift_down_mv
if shift_up_mv < 100
  echo "autozero: no upward displacement"
  quit 1
end
if shift_down_mv > -100
  echo "autozero: no downward displacement"
  quit 1
end

* settled means within 0.5 mV until the end, which must come well after
let settle_ns = (t_up - t_autozero) * 1e9
let settle_down_ns = (t_down - t_autozero) * 1e9
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
if settle_ns > 1500
  echo "autozero: not settled 500 ns before the end of the run"
  quit 1
end
print settle_ns
.endc
.end
