.subckt legramp_stage1 x xfb y az az_b vbn vbp vdd vss

* INVERTER
* pfet input sets the auto-zero current from vdd - V_QP (23.9 uA at tt, 8.7 uA at ss, 40.1 uA at ff), in strong
* inversion so V_QP moves little with vdd; the current buys the gm that pulls y back from the rail within a
* ramp step at ss
XMP1 pm x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
* wide cascodes keep pm and nm within 0.3 V of their rails at ff, where the gain is lowest
XMPC y vbp pm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC y vbn nm vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* low-threshold nfet input in weak inversion puts V_QP at 0.48 to 0.62 V; 6 um2 of gate keeps alpha
* nearly independent of the corner
XMN1 nm x vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* FEEDBACK SWITCH
* xfb is joined to x one level up; it is a port only so that a bench can open the loop there
* a single device, because a series pair leaves a middle node that refills through leakage when hot
XSFB xfb az y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummies, shorted, on az_b, take the channel charge released at each end
XDX xfb az_b xfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDY y az_b y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
