.subckt legramp_bias ibias vbn vbp y vdd vss

* y only passes through, from the first stage above to the gain stage below

* INPUT MIRROR
* wide and long so the 2 uA bench current sits in weak inversion and the 1 uA copy stays saturated with vbp down to 0.15 V
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half of XMN0, 1 uA through the vbp diode
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP REFERENCE
* standard-threshold pfet, long and narrow, strong inversion near its zero-temperature-coefficient point: vdd - vbp 1.31 to 1.41 V over the corners
* L kept at 3.6 so that XMPF still feeds vbn in saturation once the 1.62 V supply passes about 1.52 V
XMPK vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of XMPK, feeds 1 uA into the vbn stack
XMPF vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBN STACK
* long bottom device in strong inversion near its zero-temperature-coefficient point holds its drain at 0.25 to 0.31 V, the headroom the input nfet is given
XMB nb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica of the stage's nfet cascode at a similar current density
XMC vbn vbn nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
