.subckt legramp_bias ibias vbn vbp vdd vss

* INPUT MIRROR
* wide and long so the 2 uA bench current sits in weak inversion and its copy stays saturated with vbp down to 0.15 V
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMN0, 2 uA through the vbp diode
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBP REFERENCE
* standard-threshold pfet, long and narrow, strong inversion near its zero-temperature-coefficient point: vdd - vbp 1.31 to 1.41 V over the corners
* L kept at 3.6 so that XMPF still feeds vbn in saturation once the 1.62 V supply passes about 1.52 V
XMPK vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second diode device at the same 1 uA, which halves vbp's impedance, so the charge the stage's copies
* move settles within the auto-zero phase
XMPK2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of one diode device, feeds 1 uA into the vbn stack
XMPF vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbp decoupling, about 2 pF of gate to vdd. The nine cascode copies of each column mirror vbp's noise
* into y, and the weak-inversion mirror's noise on the 9 uS diode dominated the sampled noise below a
* few MHz with 0.5 pF (0.345 mV at ff 85 C, 0.288 mV with 2 pF). It also holds vbp against the charge
* that the copies and NAND1's source move at compare start and at the decision.
XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VBN STACK
* long bottom device in strong inversion near its zero-temperature-coefficient point holds its drain at 0.25 to 0.31 V, the headroom the input nfet is given
XMB nb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the stage's nfet cascode kind and length
XMC vbn vbn nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
