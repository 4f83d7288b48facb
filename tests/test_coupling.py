import subprocess
import sys

import pytest

from benchctl import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "coupling_cells.spice").read_text()


def test_sums_both_orders_of_a_pair():
    figures = coupling.coupling(CASE, "legramp_sample")
    assert figures["smp_to_x_ff"] == pytest.approx(0.05)
    assert figures["cmp_b_to_x_ff"] == pytest.approx(0.004)
    assert figures["az_b_to_x_ff"] == pytest.approx(0.001)
    assert figures["cmp_to_x_ff"] == 0.0
    assert figures["phases_to_x_ff"] == pytest.approx(0.055)
    assert figures["x_total_ff"] == pytest.approx(12.555)


def test_keeps_the_victims_apart():
    figures = coupling.coupling(CASE, "legramp_stage1")
    assert figures["az_to_xfb_ff"] == pytest.approx(0.2)
    assert figures["az_to_x_ff"] == 0.0
    assert figures["az_b_to_x_ff"] == pytest.approx(0.01)
    assert figures["phases_to_xfb_ff"] > figures["phases_to_x_ff"]


def test_hold_node_sums_every_name():
    figures = coupling.coupling(CASE, "legramp_stage1")
    assert figures["phases_to_hold_ff"] == pytest.approx(0.21)
    assert coupling.coupling(CASE, "legramp_sample")["phases_to_hold_ff"] == pytest.approx(0.055)


def test_hold_node_sum_in_both_orders():
    swapped = CASE.replace("C0 xfb az 0.2f", "C0 xfb az 0.01f").replace("C1 x az_b 0.01f", "C1 x az_b 0.2f")
    assert coupling.coupling(swapped, "legramp_stage1")["phases_to_hold_ff"] == pytest.approx(0.21)


def test_bottom_plate_sum():
    figures = coupling.coupling(CASE, "legramp_sample")
    assert figures["az_to_bp_ff"] == pytest.approx(0.05)
    assert figures["cmp_b_to_bp_ff"] == pytest.approx(0.02)
    assert figures["smp_to_bp_ff"] == 0.0
    assert figures["phases_to_bp_ff"] == pytest.approx(0.07)
    assert figures["bp_total_ff"] == pytest.approx(3.07)


def test_bottom_plate_kept_off_the_hold_node():
    assert coupling.coupling(CASE, "legramp_sample")["phases_to_hold_ff"] == pytest.approx(0.055)
    assert "phases_to_bp_ff" not in coupling.coupling(CASE, "legramp_stage1")


def test_doubled_bottom_plate_coupling_breaks_the_row():
    doubled = CASE.replace("C6 az bp 0.05f", "C6 az bp 0.1f").replace("C7 bp cmp_b 20a", "C7 bp cmp_b 40a")
    figures = coupling.coupling(doubled, "legramp_sample")
    assert figures["phases_to_bp_ff"] == pytest.approx(0.14)
    assert figures["phases_to_bp_ff"] > 0.1


def test_missing_bottom_plate_fails():
    with pytest.raises(ValueError):
        coupling.coupling(CASE.replace(" bp", " bq"), "legramp_sample")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        coupling.coupling(CASE.replace("0.004f", "0.0.04f"), "legramp_sample")


def test_short_capacitor_line_fails():
    with pytest.raises(ValueError):
        coupling.coupling(CASE.replace("C4 bp vss 3f", "C4 bp 3f"), "legramp_sample")


def test_missing_net_fails():
    with pytest.raises(ValueError):
        coupling.coupling(CASE.replace("cmp_b", "cmpb"), "legramp_sample")


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        coupling.coupling(CASE.split(".subckt legramp_stage1")[0], "legramp_stage1")


def test_script_fails_without_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), "legramp_sample"],
                            capture_output=True, text=True, env={"SIGNOFF_NETLIST": str(tmp_path / "none")})
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_prints_figures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), "legramp_sample"],
                            capture_output=True, text=True, env={"SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode == 0
    assert "smp_to_x_ff = 0.05" in result.stdout
    assert "phases_to_bp_ff = 0.07" in result.stdout
