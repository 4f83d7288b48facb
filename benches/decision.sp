* Legramp decision time at 2 mV overdrive from the released quiescent point
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/phase_driver.spice

.param vin=0.80 overdrive=2m

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* PHASES
* auto-zero 16 clocks from 50 ns, az falls at 850 ns, smp at 900 ns, cmp and ramp_en at 950 ns
VAZ az_in 0 PWL(0 0 50n 0 51n {vdd} 850n {vdd} 851n 0)
VSMP smp_in 0 PWL(0 0 50n 0 51n {vdd} 900n {vdd} 901n 0)
VCMP cmp_in 0 PWL(0 0 950n 0 951n {vdd})
XDAZ az_in az vdd 0 legramp_phase_driver
XDSMP smp_in smp vdd 0 legramp_phase_driver
XDCMP cmp_in cmp vdd 0 legramp_phase_driver
XDEN cmp_in ramp_en vdd 0 legramp_phase_driver
VTEST test 0 0

* ABOVE AND BELOW
* Two channels share the phases. One sees the ramp 2 mV above its sampled input, the other 2 mV below,
* because only the pair shows that out rose for the decision and not for the reset state of NAND1.
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VRAMPHI ramp_source_high 0 {vin + overdrive}
VRAMPLO ramp_source_low 0 {vin - overdrive}
XLINEHI ramp_source_high ramp_high 0 legramp_ramp_line
XLINELO ramp_source_low ramp_low 0 legramp_ramp_line
XHIGH vin vin ramp_high ibias az smp cmp ramp_en test out_high vdd 0 legramp_channel
XLOW vin vin ramp_low ibias_low az smp cmp ramp_en test out_low vdd 0 legramp_channel
IBIASLO vdd ibias_low 2u
XLOADHI out_high decision_high vdd 0 legramp_decision_load
XLOADLO out_low decision_low vdd 0 legramp_decision_load

.control
tran 0.2n 1.5u
let half = vdd/2
meas tran t_compare when v(cmp)=half rise=1
let late = time gt t_compare

* out must end high above and low below
meas tran high_end find v(out_high) at=1.5u
meas tran low_end find v(out_low) at=1.5u
if high_end < half
  echo "decision: out stays low 2 mV above the input"
  quit 1
end
if low_end > half
  echo "decision: out ends high 2 mV below the input"
  quit 1
end

* last time out was low above, last time out was high below
let t_high_settled = vecmax(time * late * (v(out_high) lt half))
let t_low_settled = vecmax(time * late * (v(out_low) gt half))
let t_decided = t_high_settled
if t_low_settled > t_decided
  let t_decided = t_low_settled
end
let decision_ns = (t_decided - t_compare) * 1e9
if decision_ns < 0
  let decision_ns = 0
end
print decision_ns
let glitch_below_ns = (t_low_settled - t_compare) * 1e9
print glitch_below_ns
.endc
.end
