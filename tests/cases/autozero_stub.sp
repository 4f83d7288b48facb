* Autozero bench stub: az rises twice, x settles by straight segments to 0.6 V in each channel
.subckt core_stub vss params: start=0.6 settle_time=3u
VX x vss PWL(0 0.6 2.04u {start} 2.0505u {start} {settle_time} 0.6004 {settle_time + 50n} 0.6)
.ends
.subckt strip_stub vss params: start=0.6 settle_time=3u
XCORE vss core_stub start={start} settle_time={settle_time}
.ends
.subckt channel_stub vss params: start=0.6 settle_time=3u
XSTRIP vss strip_stub start={start} settle_time={settle_time}
.ends
VDD vdd 0 1.8
VAZ az 0 PWL(0 0 50n 0 51n 1.8 850n 1.8 851n 0 2050n 0 2051n 1.8)
XUP 0 channel_stub start={up_start} settle_time={up_settle}
XDOWN 0 channel_stub start={down_start} settle_time={down_settle}
