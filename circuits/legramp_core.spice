.subckt legramp_core vs ramp y az smp cmp vbn vbp vdd vss

XSAMPLE vs ramp x bp smp cmp az az_b vdd vss legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd vss legramp_stage1

* WIRE LOADS
XSAMPLE_WIRES x bp az_b vss legramp_sample_wires
XSTAGE1_WIRES x y vbn vbp vss legramp_stage1_wires

.ends
