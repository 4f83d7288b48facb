import pytest

from benchctl import run_control, stub

# DECISION


def decision(tmp_path, high_rise, low_fall, high_final=1.8, low_final=0.0):
    circuit = stub("decision_stub.sp", high_rise=high_rise, high_rise_end=high_rise + 2e-9,
                   high_final=high_final, low_fall=low_fall, low_fall_end=low_fall + 2e-9,
                   low_final=low_final)
    return run_control(tmp_path, "decision", circuit)


def test_decision_times_the_later_of_the_pair(tmp_path):
    # cmp crosses half supply at 950.5 ns, out_high at 1041 ns, out_low at 961 ns
    figures = decision(tmp_path, high_rise=1040e-9, low_fall=960e-9)
    assert figures["decision_ns"] == pytest.approx(90.5, abs=0.6)


def test_decision_takes_the_run_below_when_it_settles_later(tmp_path):
    figures = decision(tmp_path, high_rise=980e-9, low_fall=1100e-9)
    assert figures["decision_ns"] == pytest.approx(150.5, abs=0.6)
    assert figures["glitch_below_ns"] == pytest.approx(150.5, abs=0.6)


def test_decision_fails_when_out_stays_low_above(tmp_path):
    figures = decision(tmp_path, high_rise=1040e-9, low_fall=960e-9, high_final=0.0)
    assert "decision_ns" not in figures


def test_decision_fails_when_out_ends_high_below(tmp_path):
    figures = decision(tmp_path, high_rise=1040e-9, low_fall=960e-9, low_final=1.8)
    assert "decision_ns" not in figures


# AUTO-ZERO


def autozero(tmp_path, up_settle, down_settle, up_start=0.85, down_start=0.35):
    circuit = stub("autozero_stub.sp", up_start=up_start, down_start=down_start,
                   up_settle=up_settle, down_settle=down_settle)
    return run_control(tmp_path, "autozero", circuit)


def test_autozero_prints_the_worse_direction_up(tmp_path):
    # az crosses half supply at 2050.5 ns
    figures = autozero(tmp_path, up_settle=2.3505e-6, down_settle=2.1505e-6)
    assert figures["settle_ns"] == pytest.approx(300, abs=2)


def test_autozero_prints_the_worse_direction_down(tmp_path):
    figures = autozero(tmp_path, up_settle=2.1505e-6, down_settle=2.3505e-6)
    assert figures["settle_ns"] == pytest.approx(300, abs=2)


def test_autozero_fails_without_a_displacement(tmp_path):
    figures = autozero(tmp_path, up_settle=2.1505e-6, down_settle=2.3505e-6, down_start=0.6)
    assert "settle_ns" not in figures


# OFFSET


def offset(tmp_path, trip, final=1.8):
    circuit = stub("offset_stub.sp", trip=trip, trip_end=trip + 1e-9, final=final)
    return run_control(tmp_path, "offset", circuit)


def test_offset_reads_the_ramp_at_the_last_rise(tmp_path):
    # the ramp passes 0.8015 V at 1 us + 5.5 mV / 0.6 mV/us
    trip = 1e-6 + 5.5e-3 / 0.6e3
    figures = offset(tmp_path, trip=trip)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.01)


def test_offset_keeps_its_sign(tmp_path):
    trip = 1e-6 + 2.5e-3 / 0.6e3
    figures = offset(tmp_path, trip=trip)
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=0.01)


def test_offset_fails_when_out_never_rises(tmp_path):
    figures = offset(tmp_path, trip=5e-6, final=0.0)
    assert "offset_mv" not in figures


# CONVERSION


def convert(tmp_path, code, vin, done=1.8):
    bits = {f"bit{n}": 1.8 * ((code >> n) & 1) for n in range(8)}
    circuit = stub("convert_stub.sp", vin=vin, done=done, **bits)
    return run_control(tmp_path, "convert", circuit)


def test_convert_decodes_the_register_and_the_ideal_code(tmp_path):
    # 0.35 V lies between steps 12 and 13, so the ideal code is 13
    figures = convert(tmp_path, code=14, vin=0.35)
    assert figures["code"] == 14
    assert figures["ideal"] == 13
    assert figures["code_error_lsb"] == 1


def test_convert_error_is_unsigned(tmp_path):
    figures = convert(tmp_path, code=0b10000001 - 2, vin=0.80)
    assert figures["code"] == 127
    assert figures["ideal"] == 129
    assert figures["code_error_lsb"] == 2


def test_convert_power_from_a_known_load(tmp_path):
    # 1.8 V across 180 kOhm is 18 uW
    figures = convert(tmp_path, code=13, vin=0.35)
    assert figures["power_uw"] == pytest.approx(18.0, rel=1e-3)


def test_convert_fails_when_the_register_never_loads(tmp_path):
    figures = convert(tmp_path, code=13, vin=0.35, done=0.0)
    assert "code_error_lsb" not in figures
    assert "power_uw" not in figures


# RAMP GATE


def ramp_gate(tmp_path, base, peak=0.0, level=0.8, direction=1):
    circuit = stub("ramp_gate_stub.sp", base=base, peak=peak, level=level, direction=direction)
    return run_control(tmp_path, "ramp_gate", circuit)


def test_ramp_gate_reads_a_known_resistance(tmp_path):
    figures = ramp_gate(tmp_path, base=10e3)
    assert figures["ramp_gate_kohm"] == pytest.approx(10.0, rel=1e-3)
    assert figures["best_kohm"] == pytest.approx(10.0, rel=1e-3)


def test_ramp_gate_finds_the_worst_level_low(tmp_path):
    figures = ramp_gate(tmp_path, base=8e3, peak=12e3, level=0.35)
    assert figures["ramp_gate_kohm"] == pytest.approx(20.0, rel=1e-3)
    assert figures["worst_level_v"] == pytest.approx(0.35, abs=3e-3)
    assert figures["best_kohm"] == pytest.approx(8.0, rel=1e-3)


def test_ramp_gate_finds_the_worst_level_high(tmp_path):
    figures = ramp_gate(tmp_path, base=8e3, peak=12e3, level=1.2)
    assert figures["ramp_gate_kohm"] == pytest.approx(20.0, rel=1e-3)
    assert figures["worst_level_v"] == pytest.approx(1.2, abs=3e-3)


def test_ramp_gate_fails_when_the_gate_is_open(tmp_path):
    figures = ramp_gate(tmp_path, base=10e3, direction=0)
    assert "ramp_gate_kohm" not in figures


def test_ramp_gate_fails_when_the_current_flows_back(tmp_path):
    figures = ramp_gate(tmp_path, base=10e3, direction=-1)
    assert "ramp_gate_kohm" not in figures


# HOLD


def hold(tmp_path, held=0.12, dip=0.12, final=0.12, before=0.5, cmp_final=1.8):
    circuit = stub("hold_stub.sp", before=before, held=held, dip=dip, final=final,
                   cmp_final=cmp_final)
    return run_control(tmp_path, "hold", circuit)


def test_hold_floor_at_a_dip_after_compare_start(tmp_path):
    # x starts at 0 V before compare, which the floor must not see
    figures = hold(tmp_path, held=0.12, dip=0.10, final=0.1225)
    assert figures["x_floor_v"] == pytest.approx(0.10, abs=1e-4)
    assert figures["x_drift_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["step_mv"] == pytest.approx(380, abs=0.5)


def test_hold_floor_at_the_end_of_a_falling_hold(tmp_path):
    figures = hold(tmp_path, held=0.12, dip=0.11, final=0.1)
    assert figures["x_floor_v"] == pytest.approx(0.10, abs=1e-4)
    assert figures["x_drift_mv"] == pytest.approx(-20, abs=0.01)


def test_hold_fails_without_the_ramp_step(tmp_path):
    figures = hold(tmp_path, held=0.45, dip=0.45, final=0.45)
    assert "x_floor_v" not in figures


def test_hold_fails_when_compare_never_starts(tmp_path):
    figures = hold(tmp_path, dip=0.10, cmp_final=0.0)
    assert "x_floor_v" not in figures
    assert "x_drift_mv" not in figures


# START-UP


def startup(tmp_path, settle1, settle2, final1=0.6):
    circuit = stub("startup_stub.sp", settle1=settle1, settle1_end=settle1 + 10e-9,
                   final1=final1, settle2=settle2, settle2_end=settle2 + 10e-9)
    return run_control(tmp_path, "startup", circuit)


def test_startup_stage1_takes_the_slow_ramp_when_it_is_later(tmp_path):
    # each supply passes 90% at 0.9 and 90 us
    figures = startup(tmp_path, settle1=3e-6, settle2=95e-6)
    assert figures["stage1_settle_us"] == pytest.approx(5.0, abs=0.03)
    assert figures["settle_us"] == 0


def test_startup_stage1_takes_the_fast_ramp_when_it_is_later(tmp_path):
    figures = startup(tmp_path, settle1=6.9e-6, settle2=92e-6)
    assert figures["stage1_settle_us"] == pytest.approx(6.0, abs=0.03)


def test_startup_fails_when_the_stage_still_moves(tmp_path):
    figures = startup(tmp_path, settle1=3e-6, settle2=125e-6)
    assert "stage1_settle_us" not in figures
    assert "settle_us" not in figures


def test_startup_fails_at_a_wrong_quiescent_point(tmp_path):
    figures = startup(tmp_path, settle1=3e-6, settle2=95e-6, final1=0.1)
    assert "stage1_settle_us" not in figures


# TEST MODE

READS = (4200e-9, 17100e-9)


def frame_bits(mode, count, data, parity_flip=False, header=(1, 0, 1, 0)):
    body = [mode] + [(count >> (4 - i)) & 1 for i in range(5)] + data
    parity = sum(body) % 2 ^ int(parity_flip)
    return list(header) + body + [parity]


def decision_frame(decisions, **changes):
    return frame_bits(1, len(decisions), [0] * (16 - len(decisions)) + list(decisions), **changes)


def code_frame(code, overrange=0, **changes):
    data = [0] * 7 + [overrange] + [(code >> (7 - i)) & 1 for i in range(8)]
    return frame_bits(0, 1, data, **changes)


def scan_pwl(frames):
    # each bit moves to the next 130 ns after a rising scan_clk, as the controller's synchroniser does
    points = [(0.0, 0.0)]
    for start, bits in zip(READS, frames):
        level = 1.8 * bits[0]
        points += [(start - 400e-9, points[-1][1]), (start - 399e-9, level)]
        for k, bit in enumerate(bits[1:] + [0], start=1):
            change = start + (k - 1) * 300e-9 + 130e-9
            points += [(change, points[-1][1]), (change + 1e-9, 1.8 * bit)]
    return " ".join(f"{time:.4e} {value}" for time, value in points)


def run_testmode(tmp_path, frames, port_code=129, vtest=0.80195, done=1.8):
    bits = {f"bit{i}": 1.8 * ((port_code >> i) & 1) for i in range(8)}
    circuit = stub("testmode_stub.sp", scan_pwl=scan_pwl(frames), vtest=vtest, test=1.8, done=done,
                   **bits)
    return run_control(tmp_path, "testmode", circuit)


def test_testmode_reads_both_frames(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(129)])
    assert figures["decision_first"] == 1 and figures["decision_second"] == 0
    assert figures["scan_code"] == 129
    assert figures["frame_errors"] == 0
    assert figures["decision_errors"] == 0
    assert figures["code_error_lsb"] == 0
    assert figures["port_mismatch"] == 0


def test_testmode_counts_swapped_decisions(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([0, 1]), code_frame(129)])
    assert figures["decision_errors"] == 2
    assert figures["frame_errors"] == 0


def test_testmode_code_error_in_both_directions(tmp_path):
    assert run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(132)],
                    port_code=132)["code_error_lsb"] == 3
    assert run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(126)],
                    port_code=126)["code_error_lsb"] == 3


def test_testmode_flags_a_code_port_that_differs(tmp_path):
    assert run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(129)],
                    port_code=128)["port_mismatch"] == 1


def test_testmode_rejects_bad_parity(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(129, parity_flip=True)])
    assert figures["frame_errors"] == 1


def test_testmode_rejects_a_garbled_header(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 0], header=(1, 1, 1, 0)), code_frame(129)])
    assert figures["frame_errors"] == 1


def test_testmode_rejects_a_wrong_count(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 1, 0]), code_frame(129)])
    assert figures["frame_errors"] == 1


def test_testmode_reads_an_overrange_code_as_a_sound_frame(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(255, overrange=1)],
                           port_code=255)
    assert figures["frame_errors"] == 0
    assert figures["scan_overrange"] == 1
    assert figures["code_error_lsb"] == 126


def test_testmode_fails_on_a_silent_port(tmp_path):
    figures = run_testmode(tmp_path, [[0] * 27, [0] * 27])
    assert figures["frame_errors"] == 2
    assert figures["decision_errors"] >= 1


def test_testmode_fails_when_the_code_cycle_never_ends(tmp_path):
    figures = run_testmode(tmp_path, [decision_frame([1, 0]), code_frame(129)], done=0.0)
    assert "frame_errors" not in figures


# BANK


def bank(tmp_path, code, vin=0.309766, settled=0.30, kick=1.8, done=1.8):
    bits = {f"bit{n}": 1.8 * ((code >> n) & 1) for n in range(8)}
    circuit = stub("bank_stub.sp", vin=vin, settled=settled, stepped=settled + 1 / 256, kick=kick,
                   done=done, **bits)
    return run_control(tmp_path, "bank", circuit)


def test_bank_reads_the_victim_and_the_line(tmp_path):
    # the line falls from 1 mV at 1077 ns to 0 at 1177 ns, so it is within 0.39 mV from 1138 ns
    figures = bank(tmp_path, code=3)
    assert figures["code_error_lsb"] == 0
    assert figures["line_peak_mv"] == pytest.approx(500, abs=0.1)
    assert figures["line_settle_ns"] == pytest.approx(161.5, abs=0.5)
    assert figures["victim_quiet_ns"] == pytest.approx(114, abs=0.5)


def test_bank_line_still_off_at_the_first_edge_reads_the_edge(tmp_path):
    figures = bank(tmp_path, code=0, settled=0.301)
    assert figures["code_error_lsb"] == 3
    assert figures["line_settle_ns"] == pytest.approx(1415 - 976.5, abs=0.5)


def test_bank_victim_never_kicked_reads_zero(tmp_path):
    figures = bank(tmp_path, code=3, kick=0.0)
    assert figures["victim_quiet_ns"] == 0
    assert figures["code_error_lsb"] == 0


def test_bank_fails_when_the_register_never_loads(tmp_path):
    figures = bank(tmp_path, code=3, done=0.0)
    assert "code_error_lsb" not in figures


# RAIL BUDGET


def rail(tmp_path, t_ref, t_ground, t_supply):
    circuit = stub("rail_stub.sp", i_low=4e-6, i_mid=30e-6, i_high=17e-6,
                   t_ref=t_ref, t_ref_end=t_ref + 1e-9, t_ground=t_ground, t_ground_end=t_ground + 1e-9,
                   t_supply=t_supply, t_supply_end=t_supply + 1e-9)
    return run_control(tmp_path, "rail", circuit)


def test_rail_reads_the_column_currents(tmp_path):
    figures = rail(tmp_path, t_ref=5e-6, t_ground=5.5e-6, t_supply=4e-6)
    assert figures["below_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["trip_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["above_ua"] == pytest.approx(17.0, rel=1e-3)


def test_rail_refers_each_trip_shift_to_its_own_step(tmp_path):
    # the ramp climbs 2 mV a microsecond: the ground trip 1 mV above the reference for a 2 mV step,
    # the supply trip 2 mV below it for a -10 mV step
    figures = rail(tmp_path, t_ref=5e-6, t_ground=5.5e-6, t_supply=4e-6)
    assert figures["ground_shift_mv_per_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["supply_shift_mv_per_mv"] == pytest.approx(0.2, abs=0.01)


def test_rail_signs_follow_the_trips(tmp_path):
    figures = rail(tmp_path, t_ref=5e-6, t_ground=4.5e-6, t_supply=6e-6)
    assert figures["ground_shift_mv_per_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["supply_shift_mv_per_mv"] == pytest.approx(-0.2, abs=0.01)


def test_rail_fails_when_a_column_decided_before_the_ramp_moved(tmp_path):
    figures = rail(tmp_path, t_ref=5e-6, t_ground=5.5e-6, t_supply=1.3e-6)
    assert "supply_shift_mv_per_mv" not in figures
    assert "ground_shift_mv_per_mv" not in figures
