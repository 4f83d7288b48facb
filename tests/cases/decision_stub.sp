* Decision bench stub: cmp rises at 950 ns, out_high and out_low are set edges
VDD vdd 0 1.8
VCMP cmp 0 PWL(0 0 950n 0 951n 1.8)
VOUTHI out_high 0 PWL(0 0 {high_rise} 0 {high_rise_end} {high_final})
VOUTLO out_low 0 PWL(0 0 951n 0 952n 1.8 {low_fall} 1.8 {low_fall_end} {low_final})
