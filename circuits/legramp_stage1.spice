.subckt legramp_stage1 x xfb y az az_b vbn vbp vdd vss

* INVERTER
* pfet input on x runs in triode, so the cascode copies alone set the stage current
XMP1 pm x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copies of one device of the bias generator's vbp diode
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
XMNC y vbn nm vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1 nm x vss vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.566 as=1.566 pd=11.38 ps=11.38

* Y LOAD
XSW y g c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCY c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRS g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG g g q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRQ q q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FEEDBACK SWITCH
XSFB xfb az y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDX xfb az_b xfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDY y az_b y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
