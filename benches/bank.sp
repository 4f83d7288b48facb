* Legramp bank: one column of sixteen on a ramp line segment, 16-step window
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_bank.spice
.include $ROOT/logic/legramp_cosim.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/staircase.spice
.include $ROOT/benches/lib/phase_driver.spice
.include $ROOT/benches/lib/bank.spice
.include $ROOT/benches/lib/sequence.spice

* vin is the victim's input at the far end, vin_others the other fifteen columns' input
.param vtest=0.55
.csparam compare_edge={compare_start} ramp_start_time={ramp_start_time} first_code={first_code}

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK AND CONTROL
VCLK clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
VRST rst_n 0 PWL(0 0 60n 0 61n {vdd})
VSTART start 0 {vdd}
VWINDOW window 0 {vdd}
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
+ az_one smp_one cmp_one ramp_en_one test_one ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
+ vdd 0 legramp_cosim supply={vdd}

* BANK PHASE LINES
* One buf_8 per phase drives the sixteen columns, so each phase edge into the bank is a real
* cell edge into the bank's load.
XBUF_AZ az_one 0 0 vdd vdd az sky130_fd_sc_hd__buf_8
XBUF_SMP smp_one 0 0 vdd vdd smp sky130_fd_sc_hd__buf_8
XBUF_CMP cmp_one 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_8
XBUF_RAMP_EN ramp_en_one 0 0 vdd vdd ramp_en sky130_fd_sc_hd__buf_8
XBUF_TEST test_one 0 0 vdd vdd test sky130_fd_sc_hd__buf_8

* INPUTS AND RAMP
VVICTIM victim_source 0 {vin}
VOTHERS other_source 0 {vin_others}
VTESTPIN vtest 0 {vtest}
XRAMPGEN ramp_source 0 legramp_staircase ramp_first={first_code} ramp_steps=16 ramp_start={ramp_start_time}

* BANK
XBANK ramp_source victim_source other_source vtest az smp cmp ramp_en test far decision vdd 0 legramp_bank_bench

.control
save v(vdd) v(victim_source) v(far) v(cmp) v(done) v(overrange) v(decision)
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* code register loads at ramp start + 66 clocks, cmp falls one clock later
let t_end = ramp_start_time + 3425n
let t_read = t_end - 50n
tran 1n $&t_end
meas tran supply find v(vdd) at=10n
meas tran vin_value find v(victim_source) at=10n
let half = supply/2
meas tran loaded find v(done) at=$&t_read
if loaded < half
  echo "bank: the code register never loaded"
  quit 1
end
meas tran bit7 find v(code7) at=$&t_read
meas tran bit6 find v(code6) at=$&t_read
meas tran bit5 find v(code5) at=$&t_read
meas tran bit4 find v(code4) at=$&t_read
meas tran bit3 find v(code3) at=$&t_read
meas tran bit2 find v(code2) at=$&t_read
meas tran bit1 find v(code1) at=$&t_read
meas tran bit0 find v(code0) at=$&t_read
meas tran over find v(overrange) at=$&t_read
let code = 128*(bit7 gt half) + 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half)
let code = code + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let overrange = over gt half
let ideal = floor((vin_value - 0.30)*256) + 1
let code_error_lsb = abs(code - ideal)
print code ideal overrange code_error_lsb

* LINE AT THE FAR COLUMN
* The line recovers to its bottom level until the ramp's first edge, 190 ns after ramp start.
meas tran t_compare when v(cmp)=half rise=1
let level = 0.30 + first_code/256
let t_edge = ramp_start_time + 190n
let t50 = t_compare + 50n
let t100 = t_compare + 100n
let t150 = t_compare + 150n
let t200 = t_compare + 200n
let t300 = t_compare + 300n
meas tran line_start find v(far) at=$&compare_edge
meas tran line_peak max v(far) from=$&t_compare to=$&t_edge
meas tran line_50 find v(far) at=$&t50
meas tran line_100 find v(far) at=$&t100
meas tran line_150 find v(far) at=$&t150
meas tran line_200 find v(far) at=$&t200
meas tran line_300 find v(far) at=$&t300
let line_start_mv = (line_start - level)*1000
let line_peak_mv = (line_peak - level)*1000
let line_50ns_mv = (line_50 - level)*1000
let line_100ns_mv = (line_100 - level)*1000
let line_150ns_mv = (line_150 - level)*1000
let line_200ns_mv = (line_200 - level)*1000
let line_300ns_mv = (line_300 - level)*1000
print line_start_mv line_peak_mv line_50ns_mv line_100ns_mv line_150ns_mv line_200ns_mv line_300ns_mv

* Where the line is still off by more than 0.1 LSB at the ramp's first edge, the time reads the
* edge itself.
let off = abs(v(far) - level)*(time lt t_edge)
meas tran t_back when off=0.39m fall=last
let line_settle_ns = (t_back - t_compare)*1e9
print line_settle_ns

* The victim's capture input, kicked high at compare start, falls back for the last time before
* the ramp's first edge. An input that never went high keeps t_quiet at compare start.
let kicked = v(decision)*(time lt t_edge)
let t_quiet = t_compare
meas tran t_quiet when kicked=half fall=last
let victim_quiet_ns = (t_quiet - t_compare)*1e9
print victim_quiet_ns
.endc
.end
