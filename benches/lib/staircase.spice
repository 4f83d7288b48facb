* RAMP GENERATOR
* Staircase of ramp_steps steps of 1.0 V/256 every 200 ns with 10 ns edges, built from a level,
* a straight ramp and a repeated sawtooth in series. The level starts at 0.30 V + ramp_first LSB and
* the first edge comes one step after ramp_start.
.subckt legramp_staircase source vss
+ ramp_first=0 ramp_steps=256 ramp_start=1u
.param lsb={1.0/256} step_time=200n edge_time=10n
VLEVEL level vss {0.30 + ramp_first*lsb}
VLINEAR linear level PWL(0 0 {ramp_start} 0 {ramp_start + ramp_steps*step_time} {ramp_steps*lsb})
VSAW source linear PWL(0 0 {step_time - edge_time} {-lsb*(step_time - edge_time)/step_time} {step_time} 0) r=0 td={ramp_start}
.ends
