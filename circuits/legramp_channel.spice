.subckt legramp_channel vin vtest ramp ibias az smp cmp ramp_en test out vdd vss

XSTRIP vin vtest ramp vbn vbp az smp cmp ramp_en test out vdd vss legramp_strip
XBIAS ibias vbn vbp vdd vss legramp_bias

* WIRE LOADS
XBIAS_WIRES vbn vbp vss legramp_bias_wires

.ends
