* Extracted-style netlist with known capacitors for the coupling reader
.subckt legramp_sample vs ramp x bp smp cmp az az_b vdd vss
X0 bp smp vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 bp smp_b vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 bp cmp ramp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X3 bp cmp_b ramp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X4 az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 x bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 x smp 0.02f
C1 smp x 30a
C2 cmp_b x 0.004f
C3 x vss 12.5f
C4 bp vss 3f
C5 az_b x 1e-18
C6 az bp 0.05f
C7 bp cmp_b 20a
.ends
.subckt legramp_stage1 x xfb y az az_b vbn vbp vdd vss
X0 y az xfb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 nm x vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
C0 xfb az 0.2f
C1 x az_b 0.01f
C2 x vss 2f
.ends
