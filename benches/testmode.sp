* Legramp test modes: two decision cycles and one code conversion of vtest, read over the scan port
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/logic/legramp_cosim.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/staircase.spice
.include $ROOT/benches/lib/phase_driver.spice
.include $ROOT/benches/lib/sequence.spice

* vtest lies mid-step for code 129, and vin far from it, so a mux that passes vin shows
.param lsb={1.0/256} test_code=129 vtest={0.30 + (test_code - 0.5)*lsb} vin=0.40
.param first_code={test_code - 8} first_level={0.30 + first_code*lsb}

* TIMELINE
* Rising clock edges at 25 ns + n 50 ns, rst_n released at 60 ns. The decision cycles start at
* 175 ns and 2075 ns (start held high), compare at 1075 ns and 2975 ns, and take out at 1875 ns
* and 3775 ns. The code cycle starts at 12225 ns and compares from 13125 ns, and its ramp window
* begins settle_clocks later. scan_clk rises every 300 ns from 4200 ns; scan_en frames the 27
* rising edges of each read, from 4200 ns and from 16800 ns plus the settle interval rounded up to
* whole scan periods, and changes only at scan_clk falling edges.
.param scan_period=300n read_shift={scan_period*floor((settle_clocks*50 + 299)/300)}
.param code_compare=13125n code_ramp={code_compare + settle_clocks*50n} read1=4200n read2={16800n + read_shift}
.csparam read_shift={read_shift}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u

* CLOCK AND CONTROL
VCLK clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
VRST rst_n 0 PWL(0 0 60n 0 61n {vdd})
VSTART start 0 PWL(0 0 150n 0 151n {vdd} 2100n {vdd} 2101n 0 12200n 0 12201n {vdd} 12300n {vdd} 12301n 0)
VWINDOW window 0 {vdd}
VTESTMODE test_mode 0 {vdd}
VDECISION test_decision 0 PWL(0 {vdd} 4100n {vdd} 4101n 0)
VCODE7 first7 0 {vdd*(floor(first_code/128) - 2*floor(first_code/256))}
VCODE6 first6 0 {vdd*(floor(first_code/64) - 2*floor(first_code/128))}
VCODE5 first5 0 {vdd*(floor(first_code/32) - 2*floor(first_code/64))}
VCODE4 first4 0 {vdd*(floor(first_code/16) - 2*floor(first_code/32))}
VCODE3 first3 0 {vdd*(floor(first_code/8) - 2*floor(first_code/16))}
VCODE2 first2 0 {vdd*(floor(first_code/4) - 2*floor(first_code/8))}
VCODE1 first1 0 {vdd*(floor(first_code/2) - 2*floor(first_code/4))}
VCODE0 first0 0 {vdd*(first_code - 2*floor(first_code/2))}

* SCAN PORT
VSCANCLK scan_clk 0 PULSE(0 {vdd} {read1} 1n 1n 149n {scan_period})
VSCANEN scan_en 0 PWL(0 0 4050n 0 4051n {vdd} 12150n {vdd} 12151n 0 {read2 - 150n} 0 {read2 - 149n} {vdd}
+ {read2 + 7950n} {vdd} {read2 + 7951n} 0)
VSCANIN scan_in 0 0

* CONTROLLER
.model legramp_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/legramp_cosim.vvp"]
XCONTROL clk rst_n start decision window first7 first6 first5 first4 first3 first2 first1 first0
+ test_mode test_decision scan_clk scan_en scan_in
+ az smp cmp ramp_en test ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0 scan_out
+ vdd 0 legramp_cosim_scan supply={vdd}

* INPUTS
* The tester's test pin reaches the column through the same 10 kOhm and 1 pF as a pixel column.
VINSRC vin_source 0 {vin}
XCOLUMN vin_source vin 0 legramp_column_source
VTESTSRC vtest_source 0 {vtest}
XTESTLINE vtest_source vtest 0 legramp_column_source

* RAMP
* The staircase sits on a level that holds the line 1 LSB above vtest for the first decision
* cycle and 1 LSB below for the second, and returns to 0 before the code cycle's auto-zero.
VHOLD hold 0 PWL(0 {vtest + lsb - first_level} 2500n {vtest + lsb - first_level}
+ 2510n {vtest - lsb - first_level} 12190n {vtest - lsb - first_level} 12200n 0)
XRAMPGEN ramp_source hold legramp_staircase ramp_first={first_code} ramp_steps=16 ramp_start={code_ramp}
XLINE ramp_source ramp 0 legramp_ramp_line

* CHANNEL
XCHANNEL vin vtest ramp ibias az smp cmp ramp_en test out vdd 0 legramp_channel
XLOAD out decision vdd 0 legramp_decision_load

.control
save v(vdd) v(vtest_source) v(scan_out) v(done) v(test) v(ramp) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_end = 24.8u + read_shift
let t_code = 16.6u + read_shift
tran 1n $&t_end
meas tran supply find v(vdd) at=10n
meas tran vtest_level find v(vtest_source) at=10n
let half = supply/2
meas tran test_select find v(test) at=1.5u
meas tran ramp_high find v(ramp) at=1.8u
meas tran ramp_low find v(ramp) at=3.7u
meas tran loaded find v(done) at=$&t_code
if loaded < half
  echo "testmode: the code cycle never finished"
  quit 1
end
if test_select < half
  echo "testmode: the test mux was not selected"
  quit 1
end

* CODE PORT
meas tran port7 find v(code7) at=$&t_code
meas tran port6 find v(code6) at=$&t_code
meas tran port5 find v(code5) at=$&t_code
meas tran port4 find v(code4) at=$&t_code
meas tran port3 find v(code3) at=$&t_code
meas tran port2 find v(code2) at=$&t_code
meas tran port1 find v(code1) at=$&t_code
meas tran port0 find v(code0) at=$&t_code
let port_code = 128*(port7 gt half) + 64*(port6 gt half) + 32*(port5 gt half) + 16*(port4 gt half)
let port_code = port_code + 8*(port3 gt half) + 4*(port2 gt half) + 2*(port1 gt half) + (port0 gt half)

* FRAME DECODE
* scan_out is taken 10 ns before each rising scan_clk, as a tester does, at the first time point
* from there on. A frame fails on its header, parity, mode, count or padding.
let points = length(time)
let frame_errors = 0
let frame = 0
while frame < 2
  let header = 0
  let mode = 0
  let count = 0
  let padding = 0
  let overrange_bit = 0
  let data = 0
  let parity = 0
  let k = 0
  while k < 27
    let t_bit = 4200e-9 + frame*(12600e-9 + read_shift) + k*300e-9 - 10e-9
    let index = floor(points - mean(time ge t_bit)*points + 0.5)
    let b = v(scan_out)[index] gt half
    if k < 4
      let header = 2*header + b
    else
      let parity = parity + b
    end
    if k = 4
      let mode = b
    end
    if (k > 4) & (k < 10)
      let count = 2*count + b
    end
    if (k > 9) & (k < 17)
      let padding = padding + b
    end
    if k = 17
      let overrange_bit = b
    end
    if (k > 17) & (k < 26)
      let data = 2*data + b
    end
    let k = k + 1
  end
  let parity_odd = parity - 2*floor(parity/2)
  if frame = 0
    let decision_header = header
    let decision_mode = mode
    let decision_count = count
    let decision_parity = parity_odd
    * the two decisions are the last two data bits, the newest last
    let decision_first = floor(data/2) - 2*floor(data/4)
    let decision_second = data - 2*floor(data/2)
    let bad = (header ne 10) + (mode ne 1) + (count ne 2) + (parity_odd ne 0) + (padding ne 0)
    let bad = bad + overrange_bit + (floor(data/4) ne 0)
  else
    let code_header = header
    let code_mode = mode
    let code_count = count
    let code_parity = parity_odd
    let scan_code = data
    let scan_overrange = overrange_bit
    let bad = (header ne 10) + (mode ne 0) + (count ne 1) + (parity_odd ne 0) + (padding ne 0)
  end
  let frame_errors = frame_errors + (bad gt 0)
  let frame = frame + 1
end

* FIGURES
* The first decision cycle held the ramp above the sampled vtest and the second below it.
let decision_errors = (decision_first ne 1) + (decision_second ne 0)
let ideal = floor((vtest_level - 0.30)*256) + 1
let code_error_lsb = abs(scan_code - ideal)
let port_mismatch = (scan_code ne port_code)
print decision_header decision_mode decision_count decision_parity decision_first decision_second
print code_header code_mode code_count code_parity scan_code scan_overrange port_code ideal
print frame_errors decision_errors code_error_lsb port_mismatch
.endc
.end
