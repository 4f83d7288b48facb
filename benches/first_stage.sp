* Legramp first-stage operating point: quiescent point, stage current, attenuation, gain and NAND1 margin
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin=0.80

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* COMPARE PHASE
* az open, cmp and ramp_en high, x held at its quiescent point by an inductor that is open above
* about 10 Hz, so the gain read at 1 kHz is the open-loop figure. alpha is read as x over bp at
* 100 MHz, where the stage's gain is down to about ten: at 1 kHz the extracted x-to-y coupling
* (0.3 fF) times a gain of thousands adds a Miller capacitance of up to 1.6 pF, which is no part of
* the capacitive divider that a ramp step sees.
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VRAMP ramp_source 0 DC {vin} AC 1
XLINE ramp_source ramp 0 legramp_ramp_line
VTEST test 0 0
XTESTMUX vin vin test vs vdd 0 legramp_testmux
XPHASES 0 vdd 0 smp_b cmp_b az_b vdd 0 legramp_phases
XSAMPLE vs ramp x bp 0 smp_b vdd cmp_b 0 az_b vdd 0 legramp_sample
* the stage's own supply branch runs through VSTAGE1, so its current is read alone
VSTAGE1 vdd vdd_stage1 0
XSTAGE1 x x y 0 az_b vbn vbp vdd_stage1 0 legramp_stage1
XBIAS ibias vbn vbp y vdd 0 legramp_bias
XGAIN y vdd vdd n1 out vdd 0 legramp_gain
XLOAD out decision vdd 0 legramp_decision_load
LHOLD x y 1e12

* NAND1 THRESHOLD
* a second gain block on the same bias, its y input swept with cmp and ramp_en high
VSWEEP y_sweep 0 0.5
XGAINSWEEP y_sweep vdd vdd n1_sweep out_sweep vdd 0 legramp_gain
XLOADSWEEP out_sweep decision_sweep vdd 0 legramp_decision_load

.control
op
let vqp_v = v(x)
let supply = v(vdd)
let stage_current_ua = i(vstage1)*1e6
print vqp_v stage_current_ua

ac dec 10 100 1g
let divider = vm(x)/vm(bp)
meas ac alpha find divider at=100meg
let stage_gain = vm(y)/vm(x)
meas ac gain find stage_gain at=1k
print alpha gain

dc vsweep 0.2 1.0 0.5m
let half = op1.supply/2
meas dc threshold_v when v(n1_sweep)=half fall=1
let margin_mv = (op1.vqp_v - threshold_v)*1000
print threshold_v margin_mv
.endc
.end
