import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def control_section(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    assert match, f"{bench} has no control section"
    return match.group(1)


def stub(name, **values):
    text = (ROOT / "tests" / "cases" / name).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return text


def run_control(tmp_path, bench, circuit):
    """Runs a bench's own control section on a stub circuit and returns the figures it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"{bench}_stub.sp"
    deck.write_text(circuit + "\n.control\n" + control_section(bench) + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    return {name: float(value) for name, value in figures}
