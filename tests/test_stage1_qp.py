import pytest

from benchctl import run_control, stub


def test_reads_the_held_level(tmp_path):
    figures = run_control(tmp_path, "stage1_qp", stub("stage1_qp_stub.sp", node="x"))
    assert figures["vqp_v"] == pytest.approx(0.555, abs=1e-6)


def test_fails_without_x(tmp_path):
    figures = run_control(tmp_path, "stage1_qp", stub("stage1_qp_stub.sp", node="y"))
    assert "vqp_v" not in figures
