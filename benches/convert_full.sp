* Legramp conversion over the full 256-step ramp
.include $ROOT/circuits/legramp_core.spice
.include $ROOT/circuits/legramp_strip.spice
.include $ROOT/circuits/legramp_channel.spice
.include $ROOT/logic/legramp_cosim.spice
.include $ROOT/benches/lib/ramp_line.spice
.include $ROOT/benches/lib/staircase.spice
.include $ROOT/benches/lib/phase_driver.spice
.include $ROOT/benches/lib/sequence.spice
.param ideal_code={floor((vin - 0.30)*256) + 1}
.param first_code=0 window=0 vtest=0.55
.include $ROOT/benches/lib/conversion.spice

.control
* code register loads at ramp start + 1026 clocks, cmp falls one clock later
let t_end = 52.4u + settle_time
let t_read = 52.35u + settle_time
tran 1n $&t_end
meas tran supply find v(vdd) at=10n
meas tran vin_value find v(vin_source) at=10n
let half = supply/2
meas tran t_autozero when v(az)=half rise=1
meas tran t_released when v(cmp)=half fall=1
meas tran loaded find v(done) at=$&t_read
if loaded < half
  echo "convert: the code register never loaded"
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

.endc
.end
