* Loop with a known return ratio for the stability bench's probe
* An ideal transconductor from x drives y, which returns to x through R2 and the probe.
.param vdd=1.8
VDD vdd 0 {vdd}
G1 y 0 x 0 1m
R1 y 0 1meg
C1 y 0 1p
R2 y xfb 10k
CX x 0 2p
RX x 0 1g
VPROBE x xfb DC 0 AC {probe_voltage}
IPROBE 0 x DC 0 AC {probe_current}
.param probe_voltage=1 probe_current=0
