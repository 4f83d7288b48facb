* Legramp hold-node leakage against x in the compare phase, and the capacitance from x to bp
.include $ROOT/benches/lib/phase_driver.spice

.param x_low=0.0 x_high=0.55 ramp_level=0.80 vs_level=0.80

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* COMPARE PHASE
* az and smp open, cmp and ramp_en high, as through a long ramp
VAZ az_in 0 0
VSMP smp_in 0 0
VCMP cmp_in 0 {vdd}
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver

* HOLD NODE FORCED
* x is swept below the quiescent point, so y sits at its rail as it does before the crossing. The
* current in BX is what the open switch, its dummies, the junctions and the gates on x feed into x.
VSWEEP sweep 0 DC 1
BX x 0 V = {x_low} + ({x_high} - {x_low})*v(sweep)
VVS vs 0 {vs_level}
VRAMP ramp 0 DC {ramp_level} AC 1
XPHASES smp cmp az smp_b cmp_b az_b vdd 0 legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd 0 legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd 0 legramp_stage1
XBIAS ibias vbn vbp y vdd 0 legramp_bias
XGAIN y cmp ramp_en n1 out vdd 0 legramp_gain
XLOAD out decision vdd 0 legramp_decision_load

.control
* CAPACITANCE FROM X TO BP
* x held, bp driven through the ramp gate, so the current in BX at 1 MHz is j w Cs v(bp)
ac lin 1 1meg 1meg
let cs_f = mag(i(bx))/(2*pi*1e6*mag(v(bp)))
print cs_f

* LEAKAGE SWEEP
dc vsweep 0 1 0.01
let y_floor = vecmin(v(y))
if y_floor < vdd/2
  echo "leakage: y leaves its rail inside the sweep"
  quit 1
end
set wr_singlescale
set wr_vecnames
let x_v = v(x)
let leakage_a = i(bx)
let y_v = v(y)
wrdata leakage.txt x_v leakage_a y_v
let leakage_low_a = leakage_a[0]
let leakage_high_a = leakage_a[length(leakage_a) - 1]
print y_floor leakage_low_a leakage_high_a
.endc
.end
