.subckt legramp_gain y cmp ramp_en n1 out vdd vss

* NAND1
* y pull-up is the stage1 input pfet's kind and length, two in series so that NAND1 draws a fraction of the stage current
XP1A p1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B n1 y p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* y pull-down is the stage1 input nfet's kind and length; against the pfet pair it is about five times the
* stage's strength ratio, so the trip sits 55 to 85 mV below V_QP, and its 2 um2 of gate keeps y light
XN1Y m1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable device sits above the y device so that the y source is at vss, as in stage1
XN1C n1 cmp m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pull-up that holds n1 high in reset
XP1C n1 cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND2
* minimum logic devices, light load on n1
XP2N n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2E n2 ramp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N n2 n1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2E m2 ramp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
* drives about 5 fF (2.8 fF of its drawn wiring and one buffer input), well under a nanosecond
XP3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 out n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
