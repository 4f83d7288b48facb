* TAPPED RAMP LINE
* The specified line of ten sections of 200 Ohm and 0.5 pF, drawn as legramp_ramp_line draws it,
* with every section node brought out so that columns can sit along it.
.subckt legramp_ramp_line_tapped source line1 line2 line3 line4 line5 line6 line7 line8 line9 ramp vss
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

* BANK
* Sixteen columns of the drawn bank on one line segment, the victim (column 15) at the far end
* beside column 14. Every column has its own input network, its own 2 uA into the bias
* generator of its own strip, and its own capture input; the phase lines are shared.
.subckt legramp_bank_bench ramp_source victim_source other_source vtest az smp cmp ramp_en test
+ far decision vdd vss
XLINE ramp_source line1 line2 line3 line4 line5 line6 line7 line8 line9 far vss legramp_ramp_line_tapped
XBANK line1 line2 line3 line4 line5 line6 line7 line8 line9 far
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11 ibias12 ibias13 ibias14 ibias15
+ vtest test smp cmp az ramp_en vdd vss legramp_bank

XSOURCE0 other_source vin0 vss legramp_column_source
IBIAS0 vdd ibias0 2u
XLOAD0 out0 decision0 vdd vss legramp_decision_load

XSOURCE1 other_source vin1 vss legramp_column_source
IBIAS1 vdd ibias1 2u
XLOAD1 out1 decision1 vdd vss legramp_decision_load

XSOURCE2 other_source vin2 vss legramp_column_source
IBIAS2 vdd ibias2 2u
XLOAD2 out2 decision2 vdd vss legramp_decision_load

XSOURCE3 other_source vin3 vss legramp_column_source
IBIAS3 vdd ibias3 2u
XLOAD3 out3 decision3 vdd vss legramp_decision_load

XSOURCE4 other_source vin4 vss legramp_column_source
IBIAS4 vdd ibias4 2u
XLOAD4 out4 decision4 vdd vss legramp_decision_load

XSOURCE5 other_source vin5 vss legramp_column_source
IBIAS5 vdd ibias5 2u
XLOAD5 out5 decision5 vdd vss legramp_decision_load

XSOURCE6 other_source vin6 vss legramp_column_source
IBIAS6 vdd ibias6 2u
XLOAD6 out6 decision6 vdd vss legramp_decision_load

XSOURCE7 other_source vin7 vss legramp_column_source
IBIAS7 vdd ibias7 2u
XLOAD7 out7 decision7 vdd vss legramp_decision_load

XSOURCE8 other_source vin8 vss legramp_column_source
IBIAS8 vdd ibias8 2u
XLOAD8 out8 decision8 vdd vss legramp_decision_load

XSOURCE9 other_source vin9 vss legramp_column_source
IBIAS9 vdd ibias9 2u
XLOAD9 out9 decision9 vdd vss legramp_decision_load

XSOURCE10 other_source vin10 vss legramp_column_source
IBIAS10 vdd ibias10 2u
XLOAD10 out10 decision10 vdd vss legramp_decision_load

XSOURCE11 other_source vin11 vss legramp_column_source
IBIAS11 vdd ibias11 2u
XLOAD11 out11 decision11 vdd vss legramp_decision_load

XSOURCE12 other_source vin12 vss legramp_column_source
IBIAS12 vdd ibias12 2u
XLOAD12 out12 decision12 vdd vss legramp_decision_load

XSOURCE13 other_source vin13 vss legramp_column_source
IBIAS13 vdd ibias13 2u
XLOAD13 out13 decision13 vdd vss legramp_decision_load

XSOURCE14 other_source vin14 vss legramp_column_source
IBIAS14 vdd ibias14 2u
XLOAD14 out14 decision14 vdd vss legramp_decision_load

XSOURCE15 victim_source vin15 vss legramp_column_source
IBIAS15 vdd ibias15 2u
XLOAD15 out15 decision vdd vss legramp_decision_load
.ends
