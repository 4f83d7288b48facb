* Legramp ramp line and ramp gate delay against the ramp level
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param x_held=0.5 vs_level=0.80

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* COMPARE PHASE
VAZ az_in 0 0
VSMP smp_in 0 0
VCMP cmp_in 0 {vdd}
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver

* COLUMN ON THE LINE
* x is held below the quiescent point through an inductor that is open at the test frequency, so y
* sits at its rail and the load on bp is the capacitive divider without the stage's Miller term, as a
* ramp step sees it before the crossing
VRAMP ramp_source 0 DC 0.8 AC 1
XLINE ramp_source ramp 0 legramp_ramp_line
VVS vs 0 {vs_level}
VHOLD x_hold 0 {x_held}
LHOLD x x_hold 1e12
XPHASES smp cmp az smp_b cmp_b az_b vdd 0 legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd 0 legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd 0 legramp_stage1
XBIAS ibias vbn vbp y vdd 0 legramp_bias
XGAIN y cmp ramp_en n1 out vdd 0 legramp_gain
XLOAD out decision vdd 0 legramp_decision_load

.control
* DELAY AGAINST LEVEL
* At 10 kHz both paths are far below their poles, so minus the phase over omega is the delay that a
* small step sees (the Elmore delay), for the line to the column and for the gate to bp. The low
* frequency keeps the reading true up to delays of several microseconds, where a gate near cut-off
* no longer lets bp follow the ramp within many steps.
let level = 0.30
while level < 1.3001
  alter vramp dc = $&level
  op
  let y_level = v(y)/v(vdd)
  if y_level < 0.8
    echo "gate: y is off its rail at $&level V"
    quit 1
  end
  ac lin 1 10k 10k
  let omega = 2*pi*10e3
  let line_ns = -ph(v(ramp))/omega*1e9
  let gate_ns = -ph(v(bp)/v(ramp))/omega*1e9
  echo "gate_row $&level $&line_ns $&gate_ns"
  let level = level + 0.05
end
.endc
.end
