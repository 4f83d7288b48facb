* CONVERSION BENCH
* The whole channel with the controller in d_cosim, the Gray count from the bench, the staircase ramp
* through the shared line and the input through the column's source impedance. The deck sets vin,
* first_code (the count of the first ramp step), window (1 for 16 steps, 0 for 256) and vtest.
* The timeline is in the sequence library, which the deck includes first.

* SUPPLY AND BIAS
* The controller and its bridges draw nothing from VDD. The phase buffers, the decision's logic
* input and the 2 uA bias current do.
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* CLOCK AND CONTROL
VCLK clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
VRST rst_n 0 PWL(0 0 60n 0 61n {vdd})
VSTART start 0 {vdd}
VWINDOW window 0 {window*vdd}
VTESTMODE test_mode 0 0
VCODE7 first7 0 {vdd*(floor(first_code/128) - 2*floor(first_code/256))}
VCODE6 first6 0 {vdd*(floor(first_code/64) - 2*floor(first_code/128))}
VCODE5 first5 0 {vdd*(floor(first_code/32) - 2*floor(first_code/64))}
VCODE4 first4 0 {vdd*(floor(first_code/16) - 2*floor(first_code/32))}
VCODE3 first3 0 {vdd*(floor(first_code/8) - 2*floor(first_code/16))}
VCODE2 first2 0 {vdd*(floor(first_code/4) - 2*floor(first_code/8))}
VCODE1 first1 0 {vdd*(floor(first_code/2) - 2*floor(first_code/4))}
VCODE0 first0 0 {vdd*(first_code - 2*floor(first_code/2))}

* CONTROLLER
.model legramp_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/legramp_cosim.vvp"]
XCONTROL clk rst_n start decision window first7 first6 first5 first4 first3 first2 first1 first0 test_mode
+ az smp cmp ramp_en test ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
+ vdd 0 legramp_cosim supply={vdd}

* INPUT AND RAMP
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VTESTPIN vtest 0 {vtest}
XRAMPGEN ramp_source 0 legramp_staircase ramp_first={first_code} ramp_steps={256 - 240*window}
+ ramp_start={ramp_start_time}
XLINE ramp_source ramp 0 legramp_ramp_line

* CHANNEL
XCHANNEL vin vtest ramp ibias az smp cmp ramp_en test out vdd 0 legramp_channel
XLOAD out decision vdd 0 legramp_decision_load
