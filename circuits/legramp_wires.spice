* ESTIMATED WIRE LOADS
* Plain capacitors to ground for schematic simulation. They are rough estimates of the expected route
* lengths at about 0.04 fF/um on metal1 and metal2 plus vias and fringe, not taken from a drawing,
* because the core is not drawn yet. A block that is drawn loses its entry here, because the
* extracted netlist then carries its own wiring.

.subckt legramp_sample_wires x bp az_b vss
* x short and shielded under the capacitor array
CX x vss 4f
* bp spans the array, plus the metal3 plate's substrate load
CBP bp vss 12f
* az_b reaches the two dummies beside the switch
CAZB az_b vss 2f
.ends

.subckt legramp_stage1_wires x y vbn vbp vss
* x and y are short local routes inside the stage
CX x vss 2f
CY y vss 3f
* cascode gates from the block edge
CVBN vbn vss 3f
CVBP vbp vss 3f
.ends

.subckt legramp_testmux_wires vs vss
* vs runs from the pad side of the column to the sampling network
CVS vs vss 20f
.ends

.subckt legramp_bias_wires vbn vbp vss
* bias lines run along the column
CVBN vbn vss 10f
CVBP vbp vss 10f
.ends

.subckt legramp_gain_wires n1 out vss
* n1 stays between the two NANDs
CN1 n1 vss 1f
* out leaves the column for the code latch
COUT out vss 10f
.ends
