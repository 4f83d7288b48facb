* Offset bench stub: ramp at 0.6 mV/us from 0.796 V at 1 us, sampled input 0.8 V, out rises at a set time
VDD vdd 0 1.8
VCMP cmp 0 PWL(0 0 950n 0 951n 1.8)
VRAMP ramp 0 PWL(0 0.796 1u 0.796 14.333u 0.804)
.subckt strip_stub vss
VVS vs vss 0.8
.ends
.subckt channel_stub vss
XSTRIP vss strip_stub
.ends
XCHANNEL 0 channel_stub
VOUT out 0 PWL(0 0 951n 0 952n 1.8 955n 1.8 956n 0 {trip} 0 {trip_end} {final})
