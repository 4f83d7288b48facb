.subckt legramp_sample vs ramp x bp smp smp_b cmp cmp_b az az_b vdd vss

* az and az_b only pass through, from the phase inverters to the first stage

* INPUT GATE
* low-threshold pair, because standard devices are both near cut-off at mid-rail at ss 1.62 V -20 C;
* 1 um is enough to settle the kick from x within auto-zero, and a smaller gate injects less onto bp
* in the clock between smp opening and compare start, which sets where y starts its decision
XSN vs smp bp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP vs smp_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP GATE
* low-threshold pair like the input gate; the standard pair read 277 kOhm at 0.885 V at ss 1.62 V -20 C,
* this one at most 11 kOhm over 0.30 to 1.30 V at every corner, so a step settles on bp to 0.1 LSB in about 10 ns
XRN ramp cmp bp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP ramp cmp_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLING CAPACITOR
* fourteen 50 fF units, top plate on x so the metal3 plate's substrate load sits on the driven node;
* 1.7 pF with Ca keeps the sampled kT/C term near 0.25 mV at ff 85 C, so noise keeps 10% margin to 0.54 mV
XCS1 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS3 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS4 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS5 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS6 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS7 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS8 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS9 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS10 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS11 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS12 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS13 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS14 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ATTENUATION CAPACITOR
* twenty units set alpha to 0.384 to 0.394 at V_QP over the five corners (extracted strip); a larger alpha
* lowers the floor of the hold node
XCA1 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA2 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA3 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA4 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA5 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA6 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA7 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA8 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA9 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA10 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA11 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA12 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA13 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA14 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA15 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA16 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA17 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA18 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA19 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCA20 x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
