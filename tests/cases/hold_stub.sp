* Hold bench stub: cmp rises at 950 ns, x falls to a held level, dips once and drifts to a set end
.subckt core_stub vss params: before=0.5 held=0.12 dip=0.12 final=0.12
VX x vss PWL(0 0 100n {before} 955n {before} 975n {held} 1u {dip} 1.05u {held} 1.2u {held} 52.15u {final} 52.2u {final})
.ends
.subckt strip_stub vss params: before=0.5 held=0.12 dip=0.12 final=0.12
XCORE vss core_stub before={before} held={held} dip={dip} final={final}
.ends
.subckt channel_stub vss params: before=0.5 held=0.12 dip=0.12 final=0.12
XSTRIP vss strip_stub before={before} held={held} dip={dip} final={final}
.ends
VDD vdd 0 1.8
VCMP cmp 0 PWL(0 0 950n 0 951n {cmp_final})
XCHANNEL 0 channel_stub before={before} held={held} dip={dip} final={final}
