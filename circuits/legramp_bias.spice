.subckt legramp_bias ibias vbn vbp y vdd vss

* y passes through, from the first stage above to the gain stage below, and picks up its load here

* INPUT MIRROR
* wide and long so the 2 uA bench current sits in weak inversion and its copy stays saturated with vbp down to 0.15 V
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMN0, 2 uA through the two vbp diode devices
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBP REFERENCE
* standard-threshold pfet, long and narrow, strong inversion near its zero-temperature-coefficient point: vdd - vbp 1.31 to 1.41 V over the corners
* L kept at 3.6 so that XMPF still feeds vbn in saturation once the 1.62 V supply passes about 1.52 V
XMPK vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second diode device at the same 1 uA halves vbp's impedance, so the charge that the stage's copies
* move settles within the auto-zero phase
XMPK2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of one diode device, feeds 1 uA into the vbn stack
XMPF vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 2 pF of gate from vbp to vdd. The stage's ten copies mirror vbp's noise into y, and without it
* the noise bench read 0.71 to 0.76 mV at 85 C on the schematic against 0.46 to 0.48 mV with it.
XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VBN STACK
* long bottom device in strong inversion near its zero-temperature-coefficient point holds its drain at 0.25 to 0.31 V, the headroom the input nfet is given
XMB nb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the stage's nfet cascode kind and length
XMC vbn vbn nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Y LOAD
* The MIM load sets the first stage's noise bandwidth. It joins y through XSW only once y falls within
* about 0.2 V of V_QP, so a decision from the rail swings a light y. The switch is wide and short so
* that the kick NAND1 gives y at compare start spreads onto the load within a nanosecond.
XSW y g c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCY c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* about 0.5 uA (0.33 uA at ss) from a long copy of the vbp diode into the switch's gate reference
XRS g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the switch's kind and length, at eight times its current density, adds the switch's threshold to q
XRG g g q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the stage input's kind near its current density puts q 9 to 18 mV under V_QP
XRQ q q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
