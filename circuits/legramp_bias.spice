.subckt legramp_bias ibias vbn vbp y vdd vss

* y only passes through, from the first stage above to the gain stage below

* INPUT MIRROR
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBP REFERENCE
XMPK vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VBN STACK
XMB nb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC vbn vbn nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
