import subprocess
import sys

import numpy as np
import pytest

from benchctl import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import decision_records  # noqa: E402
import trip_search  # noqa: E402
import trip_search_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trip_records"
BAD = sorted(CASES.glob("bad_*.txt"))
SEARCH = ROOT / "model" / "trip_search.py"


def run_cli(*args):
    return subprocess.run([sys.executable, str(SEARCH), *map(str, args)], capture_output=True, text=True)


# FRAME
def test_frame_fields_and_parity():
    assert decision_records.frame([1, 1, 0]) == "1010" + "1" + "00011" + "0000000000000110" + "1"
    assert decision_records.frame([0] * 16) == "1010" + "1" + "10000" + "0" * 16 + "0"


def test_newest_decision_is_last_in_both_orders():
    assert list(trip_search.decode_frame(decision_records.frame([1, 1, 0]))) == [1, 1, 0]
    assert list(trip_search.decode_frame(decision_records.frame([0, 1, 1]))) == [0, 1, 1]


@pytest.mark.parametrize("count", [1, 7, 16])
def test_frame_round_trip(count):
    decisions = np.random.default_rng(count).integers(0, 2, count)
    assert list(trip_search.decode_frame(decision_records.frame(decisions))) == list(decisions)


def test_generator_refuses_an_empty_frame():
    with pytest.raises(ValueError):
        decision_records.frame([])


# DECISION LAW
def test_positive_offset_trips_below_the_ramp():
    rng = np.random.default_rng(0)
    assert decision_records.decide(0.80, 0.798, 3e-3, 0.0, 4, rng).tolist() == [0, 0, 0, 0]
    assert decision_records.decide(0.80, 0.796, 3e-3, 0.0, 4, rng).tolist() == [1, 1, 1, 1]


# KNOWN ANSWERS
def test_symmetric_fractions_place_the_trip_exactly():
    found = trip_search.search(CASES / "good_symmetric.txt", 0.80)
    assert found["trip_v"] == pytest.approx(0.802, abs=1e-6)
    assert found["offset_v"] == pytest.approx(-2.0e-3, abs=1e-6)
    assert found["levels"] == 3
    assert found["decisions"] == 48


def test_clean_step_lands_in_its_gap():
    found = trip_search.search(CASES / "good_clean_step.txt", 0.80)
    assert 0.7970 < found["trip_v"] < 0.7975
    assert found["decisions"] == 16 + 1 + 5 + 16 + 3 + 16


@pytest.mark.parametrize("name, ramp, offset", [
    ("good_offset_plus3p1mv.txt", 0.80, 3.1e-3),
    ("good_offset_minus2p7mv_low.txt", 0.35, -2.7e-3),
    ("good_offset_plus4p4mv_high.txt", 1.25, 4.4e-3),
    ("good_base.txt", 0.80, 0.6e-3),
])
def test_generated_records_recover_their_offset(name, ramp, offset):
    found = trip_search.search(CASES / name, ramp)
    assert abs(found["offset_v"] - offset) < 0.25 * trip_search.LSB
    assert 0.2e-3 < found["noise_v"] < 0.9e-3


@pytest.mark.parametrize("offset", [3.5e-3, -3.5e-3])
def test_fresh_records_recover_both_signs(tmp_path, offset):
    path = tmp_path / "records.txt"
    levels = decision_records.sweep(0.80)
    decision_records.write(path, decision_records.records(0.80, offset, 0.47e-3, levels, seed=21))
    found = trip_search.search(path, 0.80)
    assert abs(found["offset_v"] - offset) < 0.25 * trip_search.LSB
    assert np.sign(found["offset_v"]) == np.sign(offset)


# BAD RECORDS
@pytest.mark.parametrize("case", BAD, ids=[case.name for case in BAD])
def test_bad_record_is_refused(case):
    with pytest.raises(trip_search.RecordError, match=r"\S"):
        trip_search.search(case, 0.80)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(trip_search.RecordError, match="cannot read"):
        trip_search.search(tmp_path / "none.txt", 0.80)


def test_weak_crossing_is_refused(tmp_path):
    path = tmp_path / "weak.txt"
    rows = [(0.801, "1111011101"), (0.802, "1011001100"), (0.803, "0001000010")]
    decision_records.write(path, [(level, decision_records.frame([int(c) for c in bits])) for level, bits in rows])
    with pytest.raises(trip_search.RecordError, match="falls too little"):
        trip_search.search(path, 0.80)


# COMMAND LINE
def test_cli_prints_the_offset():
    result = run_cli(CASES / "good_symmetric.txt", "--ramp", "0.80")
    assert result.returncode == 0
    assert "offset_mv = -2.0000" in result.stdout


@pytest.mark.parametrize("name", ["bad_empty.txt", "bad_parity.txt", "bad_truncated_read.txt"])
def test_cli_fails_with_a_message(name):
    result = run_cli(CASES / name, "--ramp", "0.80")
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


# BENCH
def test_worst_error_in_both_orders():
    pairs = [(3e-3, 3.1e-3), (-2e-3, -2.5e-3)]
    assert trip_search_bench.worst_error_lsb(pairs) == pytest.approx(0.5e-3 * 256)
    assert trip_search_bench.worst_error_lsb(pairs[::-1]) == pytest.approx(0.5e-3 * 256)


def test_bench_counts_an_accepted_case(tmp_path, monkeypatch):
    (tmp_path / "bad_looks_fine.txt").write_text((CASES / "good_symmetric.txt").read_text())
    (tmp_path / "bad_parity.txt").write_text((CASES / "bad_parity.txt").read_text())
    monkeypatch.setattr(trip_search_bench, "BAD_CASES", tmp_path)
    assert trip_search_bench.bad_records() == 1


def test_bench_fails_without_cases(tmp_path, monkeypatch):
    monkeypatch.setattr(trip_search_bench, "BAD_CASES", tmp_path)
    with pytest.raises(SystemExit):
        trip_search_bench.bad_records()
