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
* Sixteen channels on one line segment, spread over its section nodes, with column 15 (the victim)
* at the far end beside column 14. Every column has its own input network, bias current and
* capture input; the phase lines are shared.
.subckt legramp_bank ramp_source victim_source other_source vtest az smp cmp ramp_en test
+ far decision vdd vss
XLINE ramp_source line1 line2 line3 line4 line5 line6 line7 line8 line9 far vss legramp_ramp_line_tapped

XSOURCE0 other_source vin0 vss legramp_column_source
IBIAS0 vdd ibias0 2u
XCHANNEL0 vin0 vtest line1 ibias0 az smp cmp ramp_en test out0 vdd vss legramp_channel
XLOAD0 out0 decision0 vdd vss legramp_decision_load

XSOURCE1 other_source vin1 vss legramp_column_source
IBIAS1 vdd ibias1 2u
XCHANNEL1 vin1 vtest line2 ibias1 az smp cmp ramp_en test out1 vdd vss legramp_channel
XLOAD1 out1 decision1 vdd vss legramp_decision_load

XSOURCE2 other_source vin2 vss legramp_column_source
IBIAS2 vdd ibias2 2u
XCHANNEL2 vin2 vtest line2 ibias2 az smp cmp ramp_en test out2 vdd vss legramp_channel
XLOAD2 out2 decision2 vdd vss legramp_decision_load

XSOURCE3 other_source vin3 vss legramp_column_source
IBIAS3 vdd ibias3 2u
XCHANNEL3 vin3 vtest line3 ibias3 az smp cmp ramp_en test out3 vdd vss legramp_channel
XLOAD3 out3 decision3 vdd vss legramp_decision_load

XSOURCE4 other_source vin4 vss legramp_column_source
IBIAS4 vdd ibias4 2u
XCHANNEL4 vin4 vtest line4 ibias4 az smp cmp ramp_en test out4 vdd vss legramp_channel
XLOAD4 out4 decision4 vdd vss legramp_decision_load

XSOURCE5 other_source vin5 vss legramp_column_source
IBIAS5 vdd ibias5 2u
XCHANNEL5 vin5 vtest line4 ibias5 az smp cmp ramp_en test out5 vdd vss legramp_channel
XLOAD5 out5 decision5 vdd vss legramp_decision_load

XSOURCE6 other_source vin6 vss legramp_column_source
IBIAS6 vdd ibias6 2u
XCHANNEL6 vin6 vtest line5 ibias6 az smp cmp ramp_en test out6 vdd vss legramp_channel
XLOAD6 out6 decision6 vdd vss legramp_decision_load

XSOURCE7 other_source vin7 vss legramp_column_source
IBIAS7 vdd ibias7 2u
XCHANNEL7 vin7 vtest line5 ibias7 az smp cmp ramp_en test out7 vdd vss legramp_channel
XLOAD7 out7 decision7 vdd vss legramp_decision_load

XSOURCE8 other_source vin8 vss legramp_column_source
IBIAS8 vdd ibias8 2u
XCHANNEL8 vin8 vtest line6 ibias8 az smp cmp ramp_en test out8 vdd vss legramp_channel
XLOAD8 out8 decision8 vdd vss legramp_decision_load

XSOURCE9 other_source vin9 vss legramp_column_source
IBIAS9 vdd ibias9 2u
XCHANNEL9 vin9 vtest line7 ibias9 az smp cmp ramp_en test out9 vdd vss legramp_channel
XLOAD9 out9 decision9 vdd vss legramp_decision_load

XSOURCE10 other_source vin10 vss legramp_column_source
IBIAS10 vdd ibias10 2u
XCHANNEL10 vin10 vtest line7 ibias10 az smp cmp ramp_en test out10 vdd vss legramp_channel
XLOAD10 out10 decision10 vdd vss legramp_decision_load

XSOURCE11 other_source vin11 vss legramp_column_source
IBIAS11 vdd ibias11 2u
XCHANNEL11 vin11 vtest line8 ibias11 az smp cmp ramp_en test out11 vdd vss legramp_channel
XLOAD11 out11 decision11 vdd vss legramp_decision_load

XSOURCE12 other_source vin12 vss legramp_column_source
IBIAS12 vdd ibias12 2u
XCHANNEL12 vin12 vtest line9 ibias12 az smp cmp ramp_en test out12 vdd vss legramp_channel
XLOAD12 out12 decision12 vdd vss legramp_decision_load

XSOURCE13 other_source vin13 vss legramp_column_source
IBIAS13 vdd ibias13 2u
XCHANNEL13 vin13 vtest line9 ibias13 az smp cmp ramp_en test out13 vdd vss legramp_channel
XLOAD13 out13 decision13 vdd vss legramp_decision_load

XSOURCE14 other_source vin14 vss legramp_column_source
IBIAS14 vdd ibias14 2u
XCHANNEL14 vin14 vtest far ibias14 az smp cmp ramp_en test out14 vdd vss legramp_channel
XLOAD14 out14 decision14 vdd vss legramp_decision_load

XSOURCE15 victim_source vin15 vss legramp_column_source
IBIAS15 vdd ibias15 2u
XCHANNEL15 vin15 vtest far ibias15 az smp cmp ramp_en test out15 vdd vss legramp_channel
XLOAD15 out15 decision vdd vss legramp_decision_load
.ends
