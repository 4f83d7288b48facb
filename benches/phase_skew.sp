* Legramp phase inverters: lag of each complement behind its phase
.include $ROOT/benches/lib/phase_driver.spice

* SUPPLY AND PHASES
* one pulse on each phase through its buf_2
VDD vdd 0 {vdd}
VPULSE phase_in 0 PULSE(0 {vdd} 2n 0.1n 0.1n 10n 30n)
XDSMP phase_in smp vdd 0 legramp_phase_driver
XDCMP phase_in cmp vdd 0 legramp_phase_driver
XDAZ phase_in az vdd 0 legramp_phase_driver

* INVERTERS UNDER TEST
* each output carries the gate it drives in the column: the p halves of the input and ramp gates
* and the first stage's two half dummies
XPHASES smp cmp az smp_b cmp_b az_b vdd 0 legramp_phases
XSP vs smp_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP ramp cmp_b bp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDX xfb az_b xfb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDY y az_b y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VVS vs 0 0.8
VBP bp 0 0.8
VRAMP ramp 0 0.8
VXFB xfb 0 0.55
VYY y 0 0.9

.control
save v(vdd) v(smp) v(cmp) v(az) v(smp_b) v(cmp_b) v(az_b)
tran 5p 25n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran smp_rise when v(smp)=half rise=1
meas tran smp_fall when v(smp)=half fall=1
meas tran smp_b_fall when v(smp_b)=half fall=1
meas tran smp_b_rise when v(smp_b)=half rise=1
meas tran cmp_rise when v(cmp)=half rise=1
meas tran cmp_fall when v(cmp)=half fall=1
meas tran cmp_b_fall when v(cmp_b)=half fall=1
meas tran cmp_b_rise when v(cmp_b)=half rise=1
meas tran az_rise when v(az)=half rise=1
meas tran az_fall when v(az)=half fall=1
meas tran az_b_fall when v(az_b)=half fall=1
meas tran az_b_rise when v(az_b)=half rise=1
let lags = vector(6)
let lags[0] = smp_b_fall - smp_rise
let lags[1] = smp_b_rise - smp_fall
let lags[2] = cmp_b_fall - cmp_rise
let lags[3] = cmp_b_rise - cmp_fall
let lags[4] = az_b_fall - az_rise
let lags[5] = az_b_rise - az_fall
let phase_lag_ps = vecmax(lags)*1e12
let phase_lag_min_ps = vecmin(lags)*1e12
meas tran edge_low when v(smp)=0.1*supply rise=1
meas tran edge_high when v(smp)=0.9*supply rise=1
let phase_edge_ps = (edge_high - edge_low)*1e12
print phase_lag_ps phase_lag_min_ps phase_edge_ps
.endc
.end
