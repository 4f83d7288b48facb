* ESTIMATED WIRE LOADS
* Plain capacitors to ground for the blocks that are not drawn yet, and for the routes from the drawn
* core to them. They are rough estimates of the expected route lengths at about 0.04 fF/um on metal1
* and metal2 plus vias and fringe, not taken from a drawing. The drawn core (legramp_sample and
* legramp_stage1) has no entry here, because its extracted netlist carries its own wiring.

.subckt legramp_testmux_wires vs vss
* vs runs from the pad side of the column to the sampling network
CVS vs vss 20f
.ends

.subckt legramp_gain_wires y n1 out vss
* y runs from the core's edge to NAND1
CY y vss 3f
* n1 stays between the two NANDs
CN1 n1 vss 1f
* out leaves the column for the code latch
COUT out vss 10f
.ends
