import re
import shutil
import subprocess

import pytest

from benchctl import ROOT


def test_controller_bench_passes_in_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    result = subprocess.run(["make", "-C", str(ROOT / "logic"), "test"], capture_output=True,
                            text=True, timeout=600)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, result.stdout[-2000:] + result.stderr[-2000:]
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
    assert result.returncode == 0
