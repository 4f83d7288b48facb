* Legramp first stage alone in auto-zero: quiescent point
.include $ROOT/circuits/legramp_bias.spice
.include $ROOT/circuits/legramp_gain.spice
.include $ROOT/benches/lib/phase_driver.spice

* SUPPLY, BIAS AND PHASES
* az high through its driver, az_b low through a kit inverter, as the sampling network drives them
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u
VAZ az_in 0 {vdd}
XDAZ az_in az vdd 0 legramp_phase_driver
XINV az 0 0 vdd vdd az_b sky130_fd_sc_hd__inv_1
XBIAS ibias vbn vbp y vdd 0 legramp_bias

* STAGE WITH ITS LOOP CLOSED
* x carries the hold capacitance of the sampling network, y the gain stages in reset
XSTAGE1 x x y az az_b vbn vbp vdd 0 legramp_stage1
XHOLD x 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XGAIN y 0 0 n1 out vdd 0 legramp_gain

.control
op
let vqp_v = v(x)
print vqp_v
.endc
.end
