"""Tests of the finger merge on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def merge(path, tmp_path):
    target = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(path), str(target)],
                         capture_output=True, text=True, cwd=ROOT)
    lines = target.read_text().splitlines() if target.exists() else []
    return run.returncode, run.stdout + run.stderr, lines


def device(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, found
    fields = found[0].split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_fingers_merge_with_mean_junctions(tmp_path):
    code, out, lines = merge(CASES / "fingers_known.spice", tmp_path)
    assert code == 0, out
    assert "6 transistors into 3" in out
    nets, values = device(lines, "X0")
    assert nets == ["A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == "3" and values["mult"] == "3"
    # X1's source (0.29) is on A, so A's mean area is (0.29 + 0.29 + 0.29) / 3
    assert float(values["ad"]) == pytest.approx(0.29)
    assert float(values["as"]) == pytest.approx((0.58 + 0.29 + 0.58) / 3)
    assert float(values["ps"]) == pytest.approx((4.58 + 2.29 + 4.58) / 3)
    assert "X1" not in [line.split()[0] for line in lines if line.strip()]


def test_drain_and_source_in_either_order_are_one_device(tmp_path):
    _, _, lines = merge(CASES / "fingers_known.spice", tmp_path)
    nets, values = device(lines, "X3")
    assert nets[0] == "B" and nets[2] == "VDD"
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx((1.16 + 0.58) / 2)


def test_single_devices_and_capacitors_are_kept(tmp_path):
    _, _, lines = merge(CASES / "fingers_known.spice", tmp_path)
    _, values = device(lines, "X5")
    assert "m" not in values and values["l"] == "0.5"
    assert "C0 A B 1.5e-16" in lines
    assert ".ends fingers" in lines


def test_unknown_parameter_fails(tmp_path):
    code, out, _ = merge(CASES / "fingers_unknown_parameter.spice", tmp_path)
    assert code != 0
    assert "sa" in out


def test_netlist_without_transistors_fails(tmp_path):
    code, out, _ = merge(CASES / "not_a_netlist.spice", tmp_path)
    assert code != 0
    assert "no transistor" in out
