* Test mode bench stub: scan_out replays set frames, the code port and the pins show set levels
VDD vdd 0 1.8
VTESTSRC vtest_source 0 {vtest}
VTEST test 0 {test}
VRAMP ramp 0 0.8
.csparam read_shift=300n
VDONE done 0 PWL(0 0 16675n 0 16676n {done})
VSCAN scan_out 0 PWL({scan_pwl})
VC7 code7 0 {bit7}
VC6 code6 0 {bit6}
VC5 code5 0 {bit5}
VC4 code4 0 {bit4}
VC3 code3 0 {bit3}
VC2 code2 0 {bit2}
VC1 code1 0 {bit1}
VC0 code0 0 {bit0}
