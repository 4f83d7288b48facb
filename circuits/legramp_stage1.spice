.subckt legramp_stage1 x xfb y az az_b vbn vbp vdd vss

* INVERTER
* pfet input on x sits in triode, so the cascode copies alone set the stage current
XMP1 pm x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ten copies of one device of the bias generator's vbp diode, each its own device: 7.4 to 9.4 uA in
* auto-zero over the corners (8.8 uA at tt); ten rather than nine keep NAND1's margin above 30 mV at ff
XMPC1 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC7 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC8 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC9 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC10 y vbp pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow, to keep y light
XMNC y vbn nm vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low-threshold nfet input in weak inversion sets V_QP (0.50 to 0.62 V) and gm at the copies' current;
* one 5.4 um finger, and L = 0.6 narrows the corner spread of V_QP against 0.5
XMN1 nm x vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.566 as=1.566 pd=11.38 ps=11.38

* FEEDBACK SWITCH
* xfb is joined to x one level up; it is a port only so that a bench can open the loop there
* a single device, because a series pair leaves a middle node that refills through leakage when hot
XSFB xfb az y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies, shorted, on az_b, take the channel charge released at each end
XDX xfb az_b xfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDY y az_b y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
