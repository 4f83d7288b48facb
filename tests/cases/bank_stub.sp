* Bank bench stub: the far column's line kicks and recovers, the victim's capture input pulses, the
* code register shows a set code
.csparam compare_edge=975n ramp_start_time=1225n first_code=0
VDD vdd 0 1.8
VVICTIM victim_source 0 {vin}
VCMP cmp 0 PWL(0 0 976n 0 977n 1.8)
VFAR far 0 PWL(0 0.30 977n 0.30 978n 0.80 1077n 0.301 1177n {settled} 1415n {settled} 1425n {stepped})
VDECISION decision 0 PWL(0 0 978n 0 979n {kick} 1090n {kick} 1091n 0)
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
