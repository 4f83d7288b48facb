.subckt legramp_core vs ramp y az smp cmp vbn vbp vdd vss

XSAMPLE vs ramp x bp smp cmp az az_b vdd vss legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd vss legramp_stage1

.ends
