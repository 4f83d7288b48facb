.subckt legramp_core vs ramp y az smp cmp vbn vbp vdd vss

XPHASES smp cmp az smp_b cmp_b az_b vdd vss legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd vss legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd vss legramp_stage1

.ends
