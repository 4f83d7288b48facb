* Legramp NAND1 threshold of the gain stage alone
.include $ROOT/benches/lib/phase_driver.spice

* SUPPLY AND INPUT
* cmp and ramp_en high, as in the compare phase; out drives one buf_2 input
VDD vdd 0 {vdd}
VY y 0 0.5
XGAIN y vdd vdd n1 out vdd 0 legramp_gain
XLOAD out decision vdd 0 legramp_decision_load

.control
op
let supply = v(vdd)
dc vy 0.2 1.0 0.5m
let half = op1.supply/2
meas dc nand1_threshold_v when v(n1)=half fall=1
print nand1_threshold_v
.endc
.end
