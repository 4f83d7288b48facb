* ESTIMATED WIRE LOADS
* Plain capacitors to ground for the routes from the drawn strip to the bias generator, which stays
* schematic because the bank shares it. They are rough estimates of the expected route lengths at
* about 0.04 fF/um on metal1 and metal2 plus vias and fringe, not taken from a drawing. The drawn
* leaves of the strip have no entry here, because their extracted netlists carry their own wiring.

.subckt legramp_bias_wires vbn vbp vss
* bias lines run along the column to the core's edge
CVBN vbn vss 10f
CVBP vbp vss 10f
.ends
