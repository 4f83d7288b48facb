import copy
import json
import subprocess
import sys

import numpy as np
import pytest

from benchctl import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocksim  # noqa: E402
import legramp_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = json.loads((CASES / "model_ideal.json").read_text())
LSB = 1.0 / 256


def column(**changes):
    record = copy.deepcopy(IDEAL)
    record.update(changes)
    return model.parameters(record)


def ramp_levels(codes):
    return 0.30 + (np.asarray(codes) - 1) * LSB


def slow(scale_ns_mv):
    """A comparator whose time goes exactly as scale / overdrive."""
    overdrive = [0.1, 0.5, 2.0, 8.0]
    return {"overdrive_mv": overdrive, "time_ns": [scale_ns_mv / od for od in overdrive]}


# KNOWN ANSWERS
# Each term of the transition equation alone, with the pairing lead set to zero; the lead has its
# own cases below.


@pytest.fixture
def without_lead(monkeypatch):
    monkeypatch.setattr(model, "PAIRING_LEAD", 0.0)


def test_ideal_column_has_transitions_on_the_ramp_levels(without_lead):
    result = model.full_ramp(column())
    assert list(result.codes) == list(range(1, 256))
    assert result.transition_v == pytest.approx(ramp_levels(result.codes), abs=1e-8)
    assert np.max(np.abs(result.dnl_lsb)) < 1e-5
    assert result.worst_dnl[0] < 1e-5


def test_offset_moves_every_transition_by_itself(without_lead):
    base = model.full_ramp(column()).transition_v
    moved = model.full_ramp(column(offset_mv=1.5)).transition_v
    assert moved - base == pytest.approx(np.full(255, -1.5e-3), abs=1e-8)


def test_gain_term_is_margin_over_gain_and_alpha(without_lead):
    p = column(gain=500.0, margin_mv=80.0, alpha=0.4)
    assert p.gain_offset_mv == pytest.approx(0.4)
    shifts = model.full_ramp(p).transition_v - model.full_ramp(column()).transition_v
    assert shifts == pytest.approx(np.full(255, -0.4e-3), abs=1e-8)


def test_constant_leakage_into_x_drifts_transitions_up(without_lead):
    # 1 nA on Cs = 1 pF for one 200 ns step moves the trip point by 0.2 mV; code k waits k - 1 steps,
    # and every code from 2 up waits the settle interval as well
    p = column(leakage={"x_v": [-1.0, 1.0], "current_a": [1e-9, 1e-9]})
    result = model.full_ramp(p)
    settle = model.SETTLE_TIME * 1e-9 / 1e-12
    drift = (result.codes - 1) * 0.2e-3 + np.where(result.codes > 1, settle, 0.0)
    assert result.transition_v - ramp_levels(result.codes) == pytest.approx(drift, abs=1e-8)
    # a gain error from code 2 up, every code but the first equally wide
    widths = np.diff(result.transition_v)
    assert widths[1:] == pytest.approx(np.full(253, LSB + 0.2e-3), abs=1e-9)
    assert widths[0] == pytest.approx(LSB + 0.2e-3 + settle, abs=1e-8)


def test_leakage_out_of_x_drifts_transitions_down(without_lead):
    p = column(leakage={"x_v": [-1.0, 1.0], "current_a": [-1e-9, -1e-9]})
    result = model.full_ramp(p)
    settle = model.SETTLE_TIME * 1e-9 / 1e-12
    assert result.transition_v[99] - ramp_levels(100) == pytest.approx(-99 * 0.2e-3 - settle, abs=1e-8)


def test_leakage_that_grows_as_x_falls_gives_known_dnl(without_lead):
    # x of code k's wait starts alpha (k - 1) LSB below V_QP, so code k's width gains the charge that
    # leaks at x = V_QP - alpha k LSB during one step, and one LSB's worth of the settle interval's
    # leak at the first step; current 0.1 nA per volt below V_QP
    p = column(leakage={"x_v": [-1.0, 0.55, 1.0], "current_a": [0.155e-9, 0.0, 0.0]})
    result = model.full_ramp(p)
    widths = np.diff(result.transition_v)
    codes = result.codes[:-1]
    gained = 0.1e-9 * 0.4 * LSB * (codes * 200e-9 + model.SETTLE_TIME) / 1e-12
    assert widths[1:] - LSB == pytest.approx(gained[1:], rel=2e-3, abs=1e-9)


def test_hold_node_below_the_leakage_sweep_fails():
    p = column(leakage={"x_v": [0.2, 1.0], "current_a": [0.0, 0.0]})
    with pytest.raises(model.ParameterError):
        model.full_ramp(p)


def test_decision_time_sets_the_overdrive_needed(without_lead):
    # 100 ns mV: within the 190 ns left after a 10 ns line a ramp step needs 100/190 mV; at compare
    # start the ramp is already on the line, so the first step has the whole 200 ns and the settle
    # interval
    p = column(decision_ramp=slow(100.0), decision_first=slow(100.0), line_delay_ns=10.0)
    result = model.full_ramp(p)
    shifts = result.transition_v - ramp_levels(result.codes)
    first_ns = 200 + model.SETTLE_TIME * 1e9
    assert shifts[1:] == pytest.approx(np.full(254, -100 / 190 * 1e-3), abs=1e-8)
    assert shifts[0] == pytest.approx(-100 / first_ns * 1e-3, abs=1e-8)


def test_gate_delay_against_level_shifts_each_code_by_its_own_amount(without_lead):
    p = column(decision_ramp=slow(100.0), decision_first=slow(100.0),
               gate={"level_v": [0.3, 1.3], "delay_ns": [0.0, 90.0]})
    result = model.full_ramp(p)
    level = ramp_levels(250)
    needed = 100 / (200 - 90 * (level - 0.3))
    assert result.transition_v[249] - level == pytest.approx(-needed * 1e-3, abs=1e-8)
    assert result.dnl_lsb[-1] < 0


def test_slow_decision_is_captured_one_count_late(without_lead):
    # 1000 ns mV needs 5 mV, more than a step, to decide within the step; an earlier step has 400 ns
    # but lies a step lower, so the crossing step still sets the transition
    p = column(decision_ramp=slow(1000.0), decision_first=slow(1000.0))
    result = model.full_ramp(p)
    assert result.transition_v[100] - ramp_levels(101) == pytest.approx(-5e-3, abs=1e-8)


def test_first_step_uses_the_released_decision(without_lead):
    p = column(decision_ramp=slow(400.0), decision_first=slow(40.0))
    result = model.full_ramp(p)
    first_ns = 200 + model.SETTLE_TIME * 1e9
    assert result.transition_v[0] - ramp_levels(1) == pytest.approx(-40 / first_ns * 1e-3, abs=1e-8)
    assert result.transition_v[1] - ramp_levels(2) == pytest.approx(-2e-3, abs=1e-8)


def test_window_transition_matches_the_full_ramp_without_leakage(without_lead):
    p = column(decision_ramp=slow(100.0), decision_first=slow(100.0), offset_mv=0.7)
    window = model.transition(p, 155, 147, 16)
    assert window == pytest.approx(model.full_ramp(p).transition_v[154], abs=1e-9)


def test_window_waits_less_than_the_full_ramp(without_lead):
    p = column(leakage={"x_v": [-1.0, 1.0], "current_a": [1e-9, 1e-9]})
    window = model.transition(p, 155, 147, 16)
    settle = model.SETTLE_TIME * 1e-9 / 1e-12
    assert window - ramp_levels(155) == pytest.approx(7 * 0.2e-3 + settle, abs=1e-8)


# PAIRING LEAD


def test_lead_gives_every_step_one_clock_more():
    # 400 ns mV with a 10 ns line: 190 ns of the step and the 50 ns lead; no step decides within
    # the 40 ns left of its own lead, which would need 10 mV
    p = column(decision_ramp=slow(400.0), decision_first=slow(400.0), line_delay_ns=10.0)
    result = model.full_ramp(p)
    shifts = result.transition_v - ramp_levels(result.codes)
    first_ns = 200 + (model.SETTLE_TIME + model.PAIRING_LEAD) * 1e9
    assert model.PAIRING_LEAD == pytest.approx(50e-9)
    assert shifts[1:] == pytest.approx(np.full(254, -400 / 240 * 1e-3), abs=1e-8)
    assert shifts[0] == pytest.approx(-400 / first_ns * 1e-3, abs=1e-8)


def test_decision_within_the_lead_reads_the_count_below():
    # an instant comparator decides inside the lead of its own step, so every code starts a step late
    result = model.full_ramp(column())
    assert list(result.codes) == list(range(1, 256))
    assert result.transition_v == pytest.approx(ramp_levels(result.codes) + LSB, abs=1e-7)


def test_fast_decision_at_large_overdrive_moves_the_transition_up():
    # 20 ns mV: a step decides within the 40 ns left of the lead above 0.5 mV of overdrive, so the
    # code below holds until the crossing step has only 0.5 mV, and the step before needs 20/240 mV
    p = column(decision_ramp=slow(20.0), decision_first=slow(20.0), line_delay_ns=10.0)
    result = model.full_ramp(p)
    shifts = result.transition_v - ramp_levels(result.codes)
    assert shifts[1:] == pytest.approx(np.full(254, LSB - 0.5e-3), abs=1e-8)


def test_overdrive_needed_inverts_the_decision_time():
    table = model.Table(np.array([0.5, 1.0, 2.0]), np.array([200.0, 100.0, 50.0]))
    assert model.overdrive_needed_mv(table, 100.0) == pytest.approx(1.0)
    assert model.overdrive_needed_mv(table, 400.0) == pytest.approx(0.25)
    assert model.overdrive_needed_mv(table, 40.0) == np.inf
    assert model.overdrive_needed_mv(table, -5.0) == np.inf


# THE WORST CODE


def result_with(dnl):
    codes = np.arange(1, len(dnl) + 2)
    levels = ramp_levels(codes)
    return model.Result(codes, levels, levels, np.array(dnl), np.zeros(len(codes)), LSB, 0.0)


@pytest.mark.parametrize("dnl, worst, code", [
    ([0.1, -0.3, 0.2], 0.3, 2),
    ([-0.1, 0.3, -0.2], 0.3, 2),
    ([0.2, -0.3, 0.1], 0.3, 2),
    ([0.4, 0.1, -0.2], 0.4, 1),
    ([-0.2, 0.1, 0.4], 0.4, 3),
])
def test_worst_dnl_in_either_order(dnl, worst, code):
    assert result_with(dnl).worst_dnl == (pytest.approx(worst), code)


def test_released_first_step_narrows_code_one(without_lead):
    p = column(decision_ramp=slow(400.0), decision_first=slow(40.0))
    result = model.full_ramp(p)
    assert result.worst_dnl[1] == 1
    assert result.dnl_lsb[0] < 0


def test_slower_first_step_widens_code_one(without_lead):
    p = column(decision_ramp=slow(40.0), decision_first=slow(400.0))
    result = model.full_ramp(p)
    assert result.worst_dnl[1] == 1
    assert result.dnl_lsb[0] > 0


# PARAMETER FILE


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "parameters.json")


def test_truncated_file_fails():
    with pytest.raises(model.ParameterError):
        model.load(CASES / "model_truncated.json")


@pytest.mark.parametrize("key", ["offset_mv", "leakage", "decision_ramp", "line_delay_ns", "corner"])
def test_missing_key_fails(key):
    record = copy.deepcopy(IDEAL)
    del record[key]
    with pytest.raises(model.ParameterError):
        model.parameters(record)


@pytest.mark.parametrize("key, value", [
    ("gain", "1000"),
    ("cs_f", float("nan")),
    ("alpha", 1.4),
    ("cs_f", -1e-12),
    ("leakage", {"x_v": [0.5, 0.1], "current_a": [0.0, 0.0]}),
    ("leakage", {"x_v": [0.1, 0.5], "current_a": [0.0]}),
    ("gate", {"level_v": [0.3, 1.3], "delay": [0.0, 0.0]}),
    ("decision_ramp", {"overdrive_mv": [0.5, 1.0], "time_ns": [100.0, 200.0]}),
])
def test_garbled_value_fails(key, value):
    record = copy.deepcopy(IDEAL)
    record[key] = value
    with pytest.raises(model.ParameterError):
        model.parameters(record)


def run_model(tmp_path, parameters):
    return subprocess.run([sys.executable, str(ROOT / "model" / "legramp_model.py"), str(parameters),
                           str(tmp_path / "transfer.csv")], capture_output=True, text=True)


def test_script_prints_dnl_and_writes_every_code(tmp_path):
    done = run_model(tmp_path, CASES / "model_ideal.json")
    assert done.returncode == 0
    assert float(done.stdout.split("dnl_lsb = ")[1].split()[0]) < 1e-5
    rows = (tmp_path / "transfer.csv").read_text().strip().split("\n")
    assert rows[0].startswith("code,ideal_transition_v,transition_v")
    assert len(rows) == 256


def test_script_fails_on_a_garbled_file(tmp_path):
    done = run_model(tmp_path, CASES / "model_truncated.json")
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
    assert not (tmp_path / "transfer.csv").exists()


# BLOCK SIMULATION READERS


def test_parameters_replace_the_deck_values():
    text = "* title\n.param vin=0.80 span=4m\n.param first={vin - 8}\nR1 a b 1k"
    changed = blocksim.set_parameters(text, {"span": 2e-3, "first": 147})
    assert ".param vin=0.80 span=0.002" in changed
    assert ".param first=147" in changed


def test_unknown_parameter_fails():
    with pytest.raises(blocksim.SimulationError):
        blocksim.set_parameters(".param vin=0.80", {"vim": 0.9})


def test_figures_read_printed_values():
    values = blocksim.figures("vqp_v = 5.8052e-01\nt_compare           =  9.5e-07\nnot = a number\n")
    assert values == {"vqp_v": 0.58052, "t_compare": 9.5e-07}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("sweep x_v leakage_a\n0 0.1 1e-12\n0.5 0.2 1e-1x2\n1 0.3 1e-12\n")
    with pytest.raises(blocksim.SimulationError):
        blocksim.read_table(path, ["x_v", "leakage_a"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("sweep x_v leakage_a\n0 0.1 1e-12\n0.5 0.2 2e-12\n1 0.3 3e-12\n")
    table = blocksim.read_table(path, ["leakage_a", "x_v"])
    assert table["x_v"] == [0.1, 0.2, 0.3]
    assert table["leakage_a"] == [1e-12, 2e-12, 3e-12]


def steps_values(last_low, ends):
    values = {}
    for column, (time, end) in enumerate(zip(last_low, ends), start=1):
        values.update({f"last_low_{column}": time, f"end_{column}": end, f"before_{column}": 0.0})
    return values


def test_decision_table_is_net_of_the_delay():
    values = steps_values([1.75e-6, 1.65e-6, 1.55e-6, 1.45e-6, 1.40e-6], [0.0, 1.8, 1.8, 1.8, 1.8])
    table = blocksim.decision_table(values, [0.1, 0.2, 0.4, 0.8, 1.6], blocksim.STEP_END, 10.0, 1.8, "steps")
    assert table["overdrive_mv"] == [0.2, 0.4, 0.8, 1.6]
    assert table["time_ns"] == pytest.approx([290.0, 190.0, 90.0, 40.0])


def test_decision_table_fails_when_a_larger_overdrive_never_decides():
    values = steps_values([1.65e-6, 1.55e-6, 1.75e-6, 1.45e-6, 1.40e-6], [1.8, 1.8, 0.0, 1.8, 1.8])
    with pytest.raises(blocksim.SimulationError):
        blocksim.decision_table(values, [0.1, 0.2, 0.4, 0.8, 1.6], blocksim.STEP_END, 10.0, 1.8, "steps")


def test_decision_table_fails_when_times_do_not_fall():
    values = steps_values([1.65e-6, 1.55e-6, 1.58e-6, 1.45e-6, 1.40e-6], [1.8] * 5)
    with pytest.raises(blocksim.SimulationError):
        blocksim.decision_table(values, [0.1, 0.2, 0.4, 0.8, 1.6], blocksim.STEP_END, 10.0, 1.8, "steps")


def test_decision_before_the_step_fails():
    values = steps_values([1.65e-6, 1.55e-6, 1.50e-6, 1.45e-6, 1.40e-6], [1.8] * 5)
    values["before_3"] = 1.8
    with pytest.raises(blocksim.SimulationError):
        blocksim.decision_table(values, [0.1, 0.2, 0.4, 0.8, 1.6], blocksim.STEP_END, 10.0, 1.8, "steps")


def test_bench_fails_outside_signoff(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout


def test_gate_rows_read_every_level(tmp_path):
    rows = "".join(f"gate_row {0.30 + 0.05 * i:.2f} 7.0 {1.0 + i:.1f}\n" for i in range(21))
    (tmp_path / "run.log").write_text("Note: something\n" + rows)
    level, line_ns, gate_ns = blocksim.gate_rows(tmp_path)
    assert level[0] == pytest.approx(0.30) and level[-1] == pytest.approx(1.30)
    assert gate_ns[20] == pytest.approx(21.0)


def test_gate_row_broken_by_a_message_fails(tmp_path):
    rows = [f"gate_row {0.30 + 0.05 * i:.2f} 7.0 1.0" for i in range(21)]
    rows[13] = "te_row 0.95 7.0 1.0"
    (tmp_path / "run.log").write_text("\n".join(rows) + "\n")
    with pytest.raises(blocksim.SimulationError):
        blocksim.gate_rows(tmp_path)


def test_corner_needs_every_signoff_setting(tmp_path):
    with pytest.raises(blocksim.SimulationError):
        blocksim.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice")})
