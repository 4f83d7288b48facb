* Legramp bank transitions: the near and the far column's flip times, every column at one input
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_bank.spice
.include $ROOT/logic/legramp_cosim.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/staircase.spice
.include $ROOT/benches/lib/phase_driver.spice
.include $ROOT/benches/lib/bank.spice
.include $ROOT/benches/lib/sequence.spice

* Every column at the mid-step of code 156 in a window from code 148, so each flips in the step
* after the eighth edge.
.param vin=0.907422 first_code=148 vtest=0.55
.csparam ramp_start_time={ramp_start_time}

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK AND CONTROL
VCLK clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
VRST rst_n 0 PWL(0 0 60n 0 61n {vdd})
VSTART start 0 {vdd}
VWINDOW window 0 {vdd}
VTESTMODE test_mode 0 0
VCODE7 first7 0 {vdd}
VCODE6 first6 0 0
VCODE5 first5 0 0
VCODE4 first4 0 {vdd}
VCODE3 first3 0 0
VCODE2 first2 0 {vdd}
VCODE1 first1 0 0
VCODE0 first0 0 0

* CONTROLLER
.model legramp_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/legramp_cosim.vvp"]
XCONTROL clk rst_n start decision window first7 first6 first5 first4 first3 first2 first1 first0 test_mode
+ az_one smp_one cmp_one ramp_en_one test_one ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
+ vdd 0 legramp_cosim supply={vdd}

* BANK PHASE LINES
XBUF_AZ az_one 0 0 vdd vdd az sky130_fd_sc_hd__buf_8
XBUF_SMP smp_one 0 0 vdd vdd smp sky130_fd_sc_hd__buf_8
XBUF_CMP cmp_one 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_8
XBUF_RAMP_EN ramp_en_one 0 0 vdd vdd ramp_en sky130_fd_sc_hd__buf_8
XBUF_TEST test_one 0 0 vdd vdd test sky130_fd_sc_hd__buf_8

* INPUTS AND RAMP
VINPUT input_source 0 {vin}
VTESTPIN vtest 0 {vtest}
XRAMPGEN ramp_source 0 legramp_staircase ramp_first={first_code} ramp_steps=16 ramp_start={ramp_start_time}

* BANK
XBANK ramp_source input_source input_source vtest az smp cmp ramp_en test far decision vdd 0 legramp_bank_bench

.control
save v(vdd) v(decision) v(xbank.decision0) v(input_source)
* At ss the far column can flip past the ninth edge, which the pairing lead still reads as code 156.
let t_step = ramp_start_time + 1590n
let t_end = t_step + 400n
tran 1n $&t_end
meas tran supply find v(vdd) at=10n
meas tran input_v find v(input_source) at=10n
let half = supply/2

* Each capture input kicked high at compare start falls again before the window, so its last rise
* is the decision.
meas tran t_near when v(xbank.decision0)=half rise=last
meas tran t_far when v(decision)=half rise=last
let near_flip_ns = (t_near - t_step)*1e9
let far_flip_ns = (t_far - t_step)*1e9
print near_flip_ns far_flip_ns
if near_flip_ns < 0
  echo "transition: the near column did not decide in its own step"
  quit 1
end
if far_flip_ns < 0
  echo "transition: the far column did not decide in its own step"
  quit 1
end
.endc
.end
