* Convert bench stub: the code register shows a set code, the supply feeds a set load
VDD vdd 0 1.8
RLOAD vdd 0 180k
VINSRC vin_source 0 {vin}
VAZ az 0 PWL(0 0 75n 0 76n 1.8)
.csparam settle_time=250n
VCMP cmp 0 PWL(0 0 975n 0 976n 1.8 4.575u 1.8 4.576u 0)
VDONE done 0 {done}
VOVER overrange 0 0
VC7 code7 0 {bit7}
VC6 code6 0 {bit6}
VC5 code5 0 {bit5}
VC4 code4 0 {bit4}
VC3 code3 0 {bit3}
VC2 code2 0 {bit2}
VC1 code1 0 {bit1}
VC0 code0 0 {bit0}
