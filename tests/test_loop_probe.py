import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
CIRCUIT = ROOT / "tests" / "cases" / "loop_probe_circuit.sp"

GM, R1, C1, R2, CX, RX = 1e-3, 1e6, 1e-12, 10e3, 2e-12, 1e9


def expected_loop(frequency):
    s = 2j * np.pi * frequency
    zx = 1 / (s * CX + 1 / RX)
    zy = 1 / (1 / R1 + s * C1 + 1 / (R2 + zx))
    return GM * zy * zx / (R2 + zx)


def expected_margin():
    frequency = np.logspace(3, 10, 200001)
    loop = expected_loop(frequency)
    crossing = np.argmax(np.abs(loop) < 1)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return frequency[crossing], 180 + phase[crossing], np.abs(loop[0])


def bench_control():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    assert match, "stability bench has no control section"
    return match.group(1)


def run_probe(tmp_path, control, circuit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "probe.sp"
    deck.write_text((circuit or CIRCUIT.read_text()) + ".control\n" + control + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_margin_and_crossing_match_the_known_loop(tmp_path):
    code, figures = run_probe(tmp_path, bench_control())
    unity, margin, dc_gain = expected_margin()
    assert code == 0
    assert figures["dc_loop_gain"] == pytest.approx(dc_gain, rel=1e-3)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert 20 < margin < 80


def test_reversed_probe_fails_the_run(tmp_path):
    control = bench_control()
    swapped = CIRCUIT.read_text().replace("VPROBE x xfb", "VPROBE xfb x").replace("IPROBE 0 x", "IPROBE 0 xfb")
    _, figures = run_probe(tmp_path, control, swapped)
    unity, margin, _ = expected_margin()
    assert abs(figures.get("phase_margin_deg", 1e9) - margin) > 5


def test_missing_loop_fails_the_run(tmp_path):
    broken = CIRCUIT.read_text().replace("G1 y 0 x 0 1m", "G1 y 0 x 0 0")
    _, figures = run_probe(tmp_path, bench_control(), broken)
    assert "phase_margin_deg" not in figures
    assert "unity_hz" not in figures
