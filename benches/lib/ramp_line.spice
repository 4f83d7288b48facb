* SHARED RAMP LINE
* Ten sections of 200 Ohm and 0.5 pF between the ramp generator and one column, in the kit's poly
* resistor and MIM capacitor. A 50 Ohm poly section stands for the generator's output impedance.
.subckt legramp_ramp_line source ramp vss
XRS source line0 sky130_fd_pr__res_generic_po w=1 l=0.98
XR1 line0 line1 sky130_fd_pr__res_generic_po w=1 l=3.92
XC1 line1 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR2 line1 line2 sky130_fd_pr__res_generic_po w=1 l=3.92
XC2 line2 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR3 line2 line3 sky130_fd_pr__res_generic_po w=1 l=3.92
XC3 line3 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR4 line3 line4 sky130_fd_pr__res_generic_po w=1 l=3.92
XC4 line4 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR5 line4 line5 sky130_fd_pr__res_generic_po w=1 l=3.92
XC5 line5 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR6 line5 line6 sky130_fd_pr__res_generic_po w=1 l=3.92
XC6 line6 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR7 line6 line7 sky130_fd_pr__res_generic_po w=1 l=3.92
XC7 line7 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR8 line7 line8 sky130_fd_pr__res_generic_po w=1 l=3.92
XC8 line8 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR9 line8 line9 sky130_fd_pr__res_generic_po w=1 l=3.92
XC9 line9 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR10 line9 ramp sky130_fd_pr__res_generic_po w=1 l=3.92
XC10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends

* COLUMN INPUT
* The pixel column's 10 kOhm and 1 pF, in high-resistance poly and MIM.
.subckt legramp_column_source source vin vss
XR source vin vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XC vin vss sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
.ends
