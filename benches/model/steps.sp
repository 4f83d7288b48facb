* Legramp decision time against overdrive, from one ramp step below the input or from the released point
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

* prior = 1 holds the ramp four steps below the crossing level from compare start (950 ns), one step
* below from 1150 ns, and steps it up at 1350 ns, so y arrives from its rail as it does in a ramp;
* prior = 0 starts at the crossing level, so y leaves the released quiescent point as at the first
* step of a ramp. A single step below from compare start left a slow stage short of its rail at the
* larger overdrives, whose decisions then read too fast.
.param vin=0.80 prior=1 lsb={1.0/256} step_end=1350n
.param over_1=0.1m over_2=0.2m over_3=0.35m over_4=0.5m over_5=0.75m
.param over_6=1.0m over_7=1.4m over_8=2.0m over_9=2.7m over_10=3.5m

* ONE COLUMN
* Each column has its own phase buffers and bias current, so the ten load no shared edge.
.subckt steps_column az_in smp_in cmp_in decision vdd vss params: vin=0.8 far=0.8 before=0.8 after=0.8 step_end=1.35u
XDAZ az_in az vdd vss legramp_phase_driver
XDSMP smp_in smp vdd vss legramp_phase_driver
XDCMP cmp_in cmp vdd vss legramp_phase_driver
XDEN cmp_in ramp_en vdd vss legramp_phase_driver
VTEST test vss 0
IBIAS vdd ibias 2u
VINSRC vin_source vss {vin}
XCOLUMN vin_source vin vss legramp_column_source
VRAMP ramp_source vss PWL(0 {far} {step_end - 210n} {far} {step_end - 200n} {before} {step_end - 10n} {before} {step_end} {after})
XLINE ramp_source ramp vss legramp_ramp_line
XCHANNEL vin vin ramp ibias az smp cmp ramp_en test out vdd vss legramp_channel
XLOAD out decision vdd vss legramp_decision_load
.ends

* SUPPLY
VDD vdd 0 {vdd}

* PHASES
* auto-zero from 50 to 850 ns, smp opens at 900 ns, compare from the clock edge at 950 ns with the
* controller bridge's 0.2 ns edge into each column's buffers
VAZ az_in 0 PWL(0 0 50n 0 50.2n {vdd} 850n {vdd} 850.2n 0)
VSMP smp_in 0 PWL(0 0 50n 0 50.2n {vdd} 900n {vdd} 900.2n 0)
VCMP cmp_in 0 PWL(0 0 950n 0 950.2n {vdd})

* COLUMNS
XC1 az_in smp_in cmp_in decision_1 vdd 0 steps_column vin={vin} far={vin + over_1 - 4*prior*lsb} before={vin + over_1 - prior*lsb} after={vin + over_1} step_end={step_end}
XC2 az_in smp_in cmp_in decision_2 vdd 0 steps_column vin={vin} far={vin + over_2 - 4*prior*lsb} before={vin + over_2 - prior*lsb} after={vin + over_2} step_end={step_end}
XC3 az_in smp_in cmp_in decision_3 vdd 0 steps_column vin={vin} far={vin + over_3 - 4*prior*lsb} before={vin + over_3 - prior*lsb} after={vin + over_3} step_end={step_end}
XC4 az_in smp_in cmp_in decision_4 vdd 0 steps_column vin={vin} far={vin + over_4 - 4*prior*lsb} before={vin + over_4 - prior*lsb} after={vin + over_4} step_end={step_end}
XC5 az_in smp_in cmp_in decision_5 vdd 0 steps_column vin={vin} far={vin + over_5 - 4*prior*lsb} before={vin + over_5 - prior*lsb} after={vin + over_5} step_end={step_end}
XC6 az_in smp_in cmp_in decision_6 vdd 0 steps_column vin={vin} far={vin + over_6 - 4*prior*lsb} before={vin + over_6 - prior*lsb} after={vin + over_6} step_end={step_end}
XC7 az_in smp_in cmp_in decision_7 vdd 0 steps_column vin={vin} far={vin + over_7 - 4*prior*lsb} before={vin + over_7 - prior*lsb} after={vin + over_7} step_end={step_end}
XC8 az_in smp_in cmp_in decision_8 vdd 0 steps_column vin={vin} far={vin + over_8 - 4*prior*lsb} before={vin + over_8 - prior*lsb} after={vin + over_8} step_end={step_end}
XC9 az_in smp_in cmp_in decision_9 vdd 0 steps_column vin={vin} far={vin + over_9 - 4*prior*lsb} before={vin + over_9 - prior*lsb} after={vin + over_9} step_end={step_end}
XC10 az_in smp_in cmp_in decision_10 vdd 0 steps_column vin={vin} far={vin + over_10 - 4*prior*lsb} before={vin + over_10 - prior*lsb} after={vin + over_10} step_end={step_end}

.control
save v(vdd) v(cmp_in) v(decision_1) v(decision_2) v(decision_3) v(decision_4) v(decision_5) v(decision_6) v(decision_7) v(decision_8) v(decision_9) v(decision_10)
tran 0.5n 2.05u
let half = vdd/2

* EACH COLUMN
* the last time the decision was low, its level at the end, and its highest level in the 300 ns
* before the step, after the compare-start glitch has passed
let before = (time gt 1.05u)*(time lt 1.345u)
foreach column 1 2 3 4 5 6 7 8 9 10
  let last_low_$column = vecmax(time*(v(decision_$column) lt half))
  meas tran end_$column find v(decision_$column) at=2.05u
  let before_$column = vecmax(v(decision_$column)*before)
  print last_low_$column before_$column
end
.endc
.end
