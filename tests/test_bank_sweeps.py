import sys

import pytest

from benchctl import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import segment  # noqa: E402
import transition  # noqa: E402

# SEGMENT


def test_sixteen_columns_sit_as_the_drawn_bank():
    nodes = [segment.tap(column, 16) for column in range(16)]
    assert nodes == ["line1", "line2", "line2", "line3", "line4", "line4", "line5", "line5", "line6", "line7",
                     "line7", "line8", "line9", "line9", "far", "far"]


def test_victim_at_the_far_end_of_any_length():
    for columns in (8, 32):
        assert segment.tap(columns - 1, columns) == "far"
        assert segment.tap(0, columns) != "far"


def test_segment_has_one_strip_per_column_and_one_victim():
    text = segment.segment(32)
    assert text.count("legramp_strip\n") == 32
    assert text.count("XSOURCE31 victim_source ") == 1
    assert text.count("victim_source vin") == 1
    assert text.count(" decision vdd vss legramp_decision_load") == 1


def test_deck_replaces_the_bank():
    text = segment.deck(8)
    assert "legramp_segment_bench\n" in text
    assert "legramp_bank_bench\n" not in text.split(".subckt legramp_segment_bench")[1]
    assert "circuits/legramp_bank.spice" not in text


def test_changed_bank_deck_fails(monkeypatch, tmp_path):
    deck = tmp_path / "bank.sp"
    deck.write_text(segment.DECK.read_text().replace("legramp_bank_bench\n", "legramp_other_bench\n"))
    monkeypatch.setattr(segment, "DECK", deck)
    with pytest.raises(segment.blocksim.SimulationError):
        segment.deck(8)

# TRANSITION


def flips(near, far, near_nudged, far_nudged, nudge_mv=0.39):
    return {"base": {"near_flip_ns": near, "far_flip_ns": far, "input_v": 0.9},
            "nudged": {"near_flip_ns": near_nudged, "far_flip_ns": far_nudged, "input_v": 0.9 + nudge_mv * 1e-3}}


def test_later_far_column_has_the_lower_transition():
    figures = transition.spread(flips(100.0, 120.0, 119.5, 140.0, nudge_mv=0.4))
    assert figures["far_slope_ns_per_mv"] == pytest.approx(50.0)
    assert figures["near_slope_ns_per_mv"] == pytest.approx(48.75)
    assert figures["far_transition_shift_mv"] == pytest.approx(-0.4)
    assert figures["transition_spread_mv"] == pytest.approx(0.4)


def test_earlier_far_column_has_the_higher_transition():
    figures = transition.spread(flips(120.0, 100.0, 140.0, 125.0, nudge_mv=0.4))
    assert figures["far_transition_shift_mv"] == pytest.approx(0.32)
    assert figures["transition_spread_mv"] == pytest.approx(0.32)


def test_flip_that_does_not_move_with_the_input_fails():
    with pytest.raises(ValueError):
        transition.spread(flips(100.0, 120.0, 119.5, 120.0))


def test_missing_run_fails():
    with pytest.raises(KeyError):
        transition.spread({"base": flips(100.0, 120.0, 119.5, 140.0)["base"]})
