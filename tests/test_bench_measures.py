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
