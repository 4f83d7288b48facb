.subckt legramp_testmux vin vtest test vs vdd vss

* SELECT INVERTER
* minimum inverter, it only drives the four mux gates
XIP test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN test_b test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIGNAL GATE
* low-threshold devices, because at ss 1.62 V and -20 C both standard devices are near cut-off at mid-rail
* and vs then fails to recover in one auto-zero phase from the kick that x leaves on bp
* 1 um each side is small beside the 10 kOhm source, so vs settles on the source time constant
XVN vin test_b vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP vin test vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TEST GATE
* same size as the signal gate, so either source sees the same load and settling
XTN vtest test vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP vtest test_b vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
