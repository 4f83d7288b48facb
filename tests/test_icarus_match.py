import os
import re
import subprocess

import pytest

from benchctl import ROOT


def icarus(bridge_lib, path=None):
    command = ["make", "-s", "-C", str(ROOT / "logic"), "icarus", f"BRIDGE_LIB={bridge_lib}"]
    env = None if path is None else dict(os.environ, PATH=path)
    return subprocess.run(command, capture_output=True, text=True, timeout=60, env=env)


def installed_bridge():
    for lib in ("/usr/local/lib/ngspice/libvvp.so", "/usr/lib/ngspice/libvvp.so"):
        if os.path.exists(lib):
            return lib
    pytest.fail("ngspice's Icarus bridge library libvvp.so is not installed")


def test_bridge_version_found_and_matched():
    result = icarus(installed_bridge())
    assert result.returncode == 0, result.stdout + result.stderr


def test_system_icarus_first_on_path_still_matches_bridge():
    result = icarus(installed_bridge(), path="/usr/bin:/bin:/usr/local/bin")
    assert result.returncode == 0, result.stdout + result.stderr


def test_no_matching_icarus_stops_naming_both_versions(tmp_path):
    fake = tmp_path / "libvvp.so"
    fake.write_bytes(b"\x00\x01runtime 99.7 (stable)\x00")
    result = icarus(fake)
    assert result.returncode != 0
    message = result.stdout + result.stderr
    assert "99.7" in message
    assert re.search(r"iverilog on PATH is \d+\.\d+", message), message


def test_bridge_without_version_stops(tmp_path):
    fake = tmp_path / "libvvp.so"
    fake.write_bytes(b"\x00no version here\x00")
    result = icarus(fake)
    assert result.returncode != 0
    assert "no Icarus version" in result.stdout + result.stderr
