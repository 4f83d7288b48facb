* Legramp rail budget: column supply current against the ramp, and trip shift per mV of ground and supply steps
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin=0.80 ground_step=2m supply_step=-10m

* SUPPLY AND PHASES
* auto-zero from 50 ns, az falls at 850 ns, smp at 900 ns, cmp and ramp_en at 950 ns
VDD vdd 0 {vdd}
VAZ az_in 0 PWL(0 0 50n 0 51n {vdd} 850n {vdd} 851n 0)
VSMP smp_in 0 PWL(0 0 50n 0 51n {vdd} 900n {vdd} 901n 0)
VCMP cmp_in 0 PWL(0 0 950n 0 951n {vdd})
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver
VTEST test 0 0
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source

* COLUMN CURRENT AGAINST THE RAMP
* Three columns with the ramp held 0.5 V below the input, at the input and 0.5 V above. Each column's
* supply branch, bias generator and 2 uA bias current included, runs through its own ammeter.
VRLOW ramp_source_low 0 {vin - 0.5}
VRMID ramp_source_mid 0 {vin}
VRHIGH ramp_source_high 0 {vin + 0.5}
XLINELOW ramp_source_low ramp_low 0 legramp_ramp_line
XLINEMID ramp_source_mid ramp_mid 0 legramp_ramp_line
XLINEHIGH ramp_source_high ramp_high 0 legramp_ramp_line
VALOW vdd vdd_low 0
VAMID vdd vdd_mid 0
VAHIGH vdd vdd_high 0
IBLOW vdd_low ibias_low 2u
IBMID vdd_mid ibias_mid 2u
IBHIGH vdd_high ibias_high 2u
XLOW vin vin ramp_low ibias_low az smp cmp ramp_en test out_low vdd_low 0 legramp_channel
XMID vin vin ramp_mid ibias_mid az smp cmp ramp_en test out_mid vdd_mid 0 legramp_channel
XHIGH vin vin ramp_high ibias_high az smp cmp ramp_en test out_high vdd_high 0 legramp_channel

* TRIP AGAINST RAIL STEPS
* The ramp rises slowly through the input, 2 mV a microsecond from 8 mV below it to 4 mV above, after
* compare start. One column is the reference; one has its ground, and one its supply, stepped at 1.0 us,
* after auto-zero. A -10 mV supply step moves the trip by several millivolts at the slow corner, so a
* ramp that starts only 3 mV below the input finds that column already decided.
VRSLOW ramp_source_slow 0 PWL(0 {vin - 8m} 1.5u {vin - 8m} 7.5u {vin + 4m})
XLINESLOW ramp_source_slow ramp_slow 0 legramp_ramp_line
VGNDSTEP column_ground 0 PWL(0 0 1.0u 0 1.01u {ground_step})
VVDDSTEP vdd_stepped 0 PWL(0 {vdd} 1.0u {vdd} 1.01u {vdd + supply_step})
IBREF vdd ibias_ref 2u
IBGND vdd ibias_ground 2u
IBVDD vdd_stepped ibias_supply 2u
XREF vin vin ramp_slow ibias_ref az smp cmp ramp_en test out_ref vdd 0 legramp_channel
XGND vin vin ramp_slow ibias_ground az smp cmp ramp_en test out_ground vdd column_ground legramp_channel
XVDD vin vin ramp_slow ibias_supply az smp cmp ramp_en test out_supply vdd_stepped 0 legramp_channel
XLOADREF out_ref decision_ref vdd 0 legramp_decision_load
XLOADGND out_ground decision_ground vdd 0 legramp_decision_load
XLOADVDD out_supply decision_supply vdd 0 legramp_decision_load

.control
tran 1n 8u
let half = vdd/2

* mean column current over the last 300 ns of a 16-step window's span, the ramp held
meas tran current_low avg i(valow) from=1.5u to=1.8u
meas tran current_mid avg i(vamid) from=1.5u to=1.8u
meas tran current_high avg i(vahigh) from=1.5u to=1.8u
let below_ua = current_low*1e6
let trip_ua = current_mid*1e6
let above_ua = current_high*1e6
print below_ua trip_ua above_ua

* trip levels on the ramp line, from the rising edge of each output after the ramp begins to move
meas tran t_ref when v(out_ref)=half rise=last
meas tran t_ground when v(out_ground)=half rise=last
meas tran t_supply when v(out_supply)=half rise=last
* a trip found before the ramp moves is no trip: the column had decided already
if t_ref < 1.6u or t_ground < 1.6u or t_supply < 1.6u
  echo "rail: a column decided before the slow ramp moved, so its trip is below the ramp's start"
  quit 1
end
meas tran trip_ref find v(ramp_slow) at=t_ref
meas tran trip_ground find v(ramp_slow) at=t_ground
meas tran trip_supply find v(ramp_slow) at=t_supply
meas tran ground_step_v find v(column_ground) at=7u
meas tran stepped_supply_v find v(vdd_stepped) at=7u
meas tran supply_v find v(vdd) at=7u
let supply_step_v = stepped_supply_v - supply_v
let ground_shift_mv_per_mv = (trip_ground - trip_ref)/ground_step_v
let supply_shift_mv_per_mv = (trip_supply - trip_ref)/supply_step_v
print ground_shift_mv_per_mv supply_shift_mv_per_mv
.endc
.end
