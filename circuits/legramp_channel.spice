.subckt legramp_channel vin vtest ramp ibias az smp cmp ramp_en test out vdd vss

XSTRIP vin vtest ramp ibias az smp cmp ramp_en test out vdd vss legramp_strip

.ends
