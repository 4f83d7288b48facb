* Legramp auto-zero loop stability, loop broken at the feedback switch
.include $ROOT/benches/lib/ramp_line.spice

.param vin=0.80

* SUPPLY, BIAS AND PHASES
* auto-zero held: az and smp high, cmp and ramp_en low
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u
VAZ az 0 {vdd}
VSMP smp 0 {vdd}
VCMP cmp 0 0
VEN ramp_en 0 0
VTEST test 0 0
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VRAMP ramp_source 0 {vin}
XLINE ramp_source ramp 0 legramp_ramp_line

* CHANNEL WITH THE LOOP OPEN
* The core's wiring is repeated here so that the probe can sit between the switch and the stage input.
XTESTMUX vin vin test vs vdd 0 legramp_testmux
XPHASES smp cmp az smp_b cmp_b az_b vdd 0 legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd 0 legramp_sample
XSTAGE1 x xfb y az az_b vbn vbp vdd 0 legramp_stage1
XBIAS ibias vbn vbp y vdd 0 legramp_bias
XGAIN y cmp ramp_en n1 out vdd 0 legramp_gain

* PROBE
* Voltage and current injection at the break, combined as the general feedback theorem gives,
* so the loading of both sides is kept.
VPROBE x xfb DC 0 AC {probe_voltage}
IPROBE 0 x DC 0 AC {probe_current}
.param probe_voltage=1 probe_current=0

.control
ac dec 40 1k 10g
let vx_voltage = v(x)
let ix_voltage = i(vprobe)
alterparam probe_voltage=0
alterparam probe_current=1
reset
ac dec 40 1k 10g
let vx_current = v(x)
let ix_current = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.ix_voltage*vx_current - ac1.vx_voltage*ix_current) + ac1.vx_voltage + ix_current))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let dc_loop_gain = loop_mag[0]
print dc_loop_gain
if dc_loop_gain < 10
  echo "stability: no loop gain at low frequency"
  quit 1
end
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
print unity_hz
print phase_margin_deg
.endc
.end
