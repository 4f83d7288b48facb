* Legramp input-referred noise, estimated from .noise of each phase
.include $ROOT/benches/lib/ramp_line.spice

.param vin=0.80

* SUPPLY AND BIAS
VDD vdd 0 {vdd}

* CHANNEL LEAVES
* The core's wiring is repeated so that x can be held by a noiseless path once the switch is open.
.subckt noise_channel vin ramp az smp cmp ramp_en x y bp ibias vdd vss
XTESTMUX vin vin test vs vdd vss legramp_testmux
XPHASES smp cmp az smp_b cmp_b az_b vdd vss legramp_phases
XSAMPLE vs ramp x bp smp smp_b cmp cmp_b az az_b vdd vss legramp_sample
XSTAGE1 x x y az az_b vbn vbp vdd vss legramp_stage1
XBIAS ibias vbn vbp y vdd vss legramp_bias
XGAIN y cmp ramp_en n1 out vdd vss legramp_gain
VTEST test vss 0
XLOAD out decision vdd vss legramp_decision_load_noise
.ends
.subckt legramp_decision_load_noise out decision vdd vss
XBUF out vss vss vdd vdd decision sky130_fd_sc_hd__buf_2
.ends

* AUTO-ZERO
* When az opens the charge on x is frozen, and with it the input as bp held it. The probe gives that
* charge over the x capacitance, v(x) - alpha v(bp), so bp noise that only moves x through Cs cancels.
* smp opening later changes nothing on x, so it adds no sampled term.
VINA vin_source_a 0 {vin}
XCOLA vin_source_a vin_a 0 legramp_column_source
VRAMPA ramp_source_a 0 DC {vin} AC 1
XLINEA ramp_source_a ramp_a 0 legramp_ramp_line
IBIASA vdd ibias_a 2u
XAZ vin_a ramp_a vdd vdd 0 0 x_a y_a bp_a ibias_a vdd 0 noise_channel
.param alpha_probe=0.35
BCHARGE charge_a 0 V = v(x_a) - alpha_probe*v(bp_a)

* COMPARE
* the stage open, x held at its quiescent point, the ramp as the input
VINC vin_source_c 0 {vin}
XCOLC vin_source_c vin_c 0 legramp_column_source
VRAMPC ramp_source_c 0 DC {vin} AC 1
XLINEC ramp_source_c ramp_c 0 legramp_ramp_line
IBIASC vdd ibias_c 2u
XCMP vin_c ramp_c 0 0 vdd vdd x_c y_c bp_c ibias_c vdd 0 noise_channel
LHOLDC x_c y_c 1e9

.control
* gain from the ramp to x, and the stage's unity-gain frequency, in the compare phase
ac dec 20 1k 10g
let alpha_c = mag(v(x_c))
meas ac alpha find alpha_c at=100k
let stage_gain = mag(v(y_c)/v(x_c))
meas ac unity_hz when stage_gain=1 fall=1
print alpha unity_hz

* SAMPLED NOISE
* integrated by trapezoids over the spectrum, because the simulator's own total spreads a power
* law over the whole sweep
let alpha_now = alpha
alterparam alpha_probe = $&alpha_now
reset
noise v(charge_a) vrampa dec 20 1 100g
setplot noise1
let f = frequency
let density = onoise_spectrum^2
let last = length(f) - 1
let trapezoids = (f[1,last] - f[0,last-1])*(density[1,last] + density[0,last-1])/2
let charge_variance = mean(trapezoids)*length(trapezoids)

* COMPARE PHASE
* The y noise is referred to the ramp through an ideal integrator of the stage's unity-gain frequency,
* alpha f_u / f, which is the stage's own gain between its dominant pole and its second pole and
* does not blow up past the second pole as the small-signal input referral does. The spectrum is
* then high-passed by the auto-zero over the longest hold time and averaged over the time y takes
* to move by the smallest NAND1 margin at half an LSB of overdrive.
noise v(y_c) vrampc dec 40 1k 10g
setplot noise3
let f = frequency
let hold_time = 52e-6
let lsb = 1/256
let margin_min = 30e-3
let integrator = ac1.alpha*ac1.unity_hz/f
let decide_time = margin_min/(2*pi*ac1.unity_hz*ac1.alpha*lsb/2)
let autozero_gain = 4*sin(pi*f*hold_time)^2
let average_gain = (sin(pi*f*decide_time)/(pi*f*decide_time))^2
let weighted = (onoise_spectrum/integrator)^2*autozero_gain*average_gain
let last = length(f) - 1
let trapezoids = (f[1,last] - f[0,last-1])*(weighted[1,last] + weighted[0,last-1])/2
let compare_variance = mean(trapezoids)*length(trapezoids)

let sampled_mv = 1000*sqrt(noise1.charge_variance)/ac1.alpha
let compare_mv = 1000*sqrt(compare_variance)
let decide_ns = decide_time*1e9
print sampled_mv compare_mv decide_ns
let noise_mv = sqrt(sampled_mv^2 + compare_mv^2)
print noise_mv
.endc
.end
