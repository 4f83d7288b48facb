.subckt legramp_bank vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ line1 line2 line3 line4 line5 line6 line7 line8 line9 far
+ vtest test smp cmp az ramp_en vbn vbp vdd vss

* COLUMNS
* spread over the ramp line's section nodes as the bank bench places them
XSTRIP0 vin0 vtest line1 vbn vbp az smp cmp ramp_en test out0 vdd vss legramp_strip
XSTRIP1 vin1 vtest line2 vbn vbp az smp cmp ramp_en test out1 vdd vss legramp_strip
XSTRIP2 vin2 vtest line2 vbn vbp az smp cmp ramp_en test out2 vdd vss legramp_strip
XSTRIP3 vin3 vtest line3 vbn vbp az smp cmp ramp_en test out3 vdd vss legramp_strip
XSTRIP4 vin4 vtest line4 vbn vbp az smp cmp ramp_en test out4 vdd vss legramp_strip
XSTRIP5 vin5 vtest line4 vbn vbp az smp cmp ramp_en test out5 vdd vss legramp_strip
XSTRIP6 vin6 vtest line5 vbn vbp az smp cmp ramp_en test out6 vdd vss legramp_strip
XSTRIP7 vin7 vtest line5 vbn vbp az smp cmp ramp_en test out7 vdd vss legramp_strip
XSTRIP8 vin8 vtest line6 vbn vbp az smp cmp ramp_en test out8 vdd vss legramp_strip
XSTRIP9 vin9 vtest line7 vbn vbp az smp cmp ramp_en test out9 vdd vss legramp_strip
XSTRIP10 vin10 vtest line7 vbn vbp az smp cmp ramp_en test out10 vdd vss legramp_strip
XSTRIP11 vin11 vtest line8 vbn vbp az smp cmp ramp_en test out11 vdd vss legramp_strip
XSTRIP12 vin12 vtest line9 vbn vbp az smp cmp ramp_en test out12 vdd vss legramp_strip
XSTRIP13 vin13 vtest line9 vbn vbp az smp cmp ramp_en test out13 vdd vss legramp_strip
XSTRIP14 vin14 vtest far vbn vbp az smp cmp ramp_en test out14 vdd vss legramp_strip
XSTRIP15 vin15 vtest far vbn vbp az smp cmp ramp_en test out15 vdd vss legramp_strip

.ends
