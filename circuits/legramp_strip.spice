.subckt legramp_strip vin vtest ramp ibias az smp cmp ramp_en test out vdd vss

XTESTMUX vin vtest test vs vdd vss legramp_testmux
XCORE vs ramp y az smp cmp vbn vbp vdd vss legramp_core
XBIAS ibias vbn vbp y vdd vss legramp_bias
XGAIN y cmp ramp_en n1 out vdd vss legramp_gain

.ends
