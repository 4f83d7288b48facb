* PHASE DRIVERS
* The controller's phase outputs reach the channel through the kit's buf_2, so every phase edge
* that the channel sees is a real cell edge whatever drives the buffer's input.
.subckt legramp_phase_driver in out vdd vss
XBUF in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends

* The decision leaves the column into the logic through one buf_2 input.
.subckt legramp_decision_load out decision vdd vss
XBUF out vss vss vdd vdd decision sky130_fd_sc_hd__buf_2
.ends
