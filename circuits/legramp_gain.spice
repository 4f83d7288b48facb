.subckt legramp_gain y cmp ramp_en vbn vbp n1 out vdd vss

* NAND1
* y input is a ratioed replica of the first stage: a copy of the vbp diode (1 uA) against a y pull-down
* of the stage input nfet's kind and length, so the trip sits 44 to 72 mV below V_QP
XP1S p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The copy's current is steered, never stopped: while y is high it leaves through XP1Z, so p1 and the
* copy's drain move little and kick no charge into the shared vbp.
XP1Y n1 y p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1Z vss vbn p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1Y m1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable device sits above the y device so that the y source is at vss, as in stage1
XN1C n1 cmp m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-up that holds n1 high in reset
XP1C n1 cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Y LOAD
* sets the first stage's noise bandwidth: the compare-phase noise goes as one over the square root of
* the y capacitance times M, whatever the stage current, so y keeps about the load it had before the
* stage current was bounded
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* NAND2
* minimum logic devices, light load on n1
XP2N n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2E n2 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N n2 n1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2E m2 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
* drives about 12 fF, wire and one buffer input, well under a nanosecond
XP3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 out n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
