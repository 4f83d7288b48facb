* Startup bench stub: supplies ramp in 1 us and 100 us, the bias is at its point, x steps onto 0.6 V at set times
VDD1 vdd1 0 PWL(0 0 1u 1.8)
VBN1 vbn1 0 0.9
VBP1 vbp1 vdd1 -1.35
VX1 x1 0 PWL(0 0.65 {settle1} 0.65 {settle1_end} {final1})
VDD2 vdd2 0 PWL(0 0 100u 1.8)
VBN2 vbn2 0 0.9
VBP2 vbp2 vdd2 -1.35
VX2 x2 0 PWL(0 0.65 {settle2} 0.65 {settle2_end} 0.6)
