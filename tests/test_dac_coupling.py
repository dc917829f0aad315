"""Tests of the DAC coupling check on small netlists with known answers."""

from pathlib import Path

import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def check(path):
    return run_script("dac_coupling.py", path)


def test_known_spread_passes():
    # own top plates only: each unit's error is its own coupling
    code, figures, _ = check(CASES / "coupling_known.spice")
    assert code == 0
    assert figures["dac_error_spread_ff"] == pytest.approx(0.03, abs=1e-6)
    assert figures["dac_topplate_spread_ff"] == pytest.approx(0.03, abs=1e-6)
    assert figures["vg_difference_ff"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["dbn3_error_ff"] == pytest.approx(3.83, abs=1e-6)


@pytest.mark.parametrize("case, high, low", [("coupling_high_first", "dbp0", "dbn6"),
                                             ("coupling_low_first", "dbn6", "dbp0")])
def test_worst_pair_in_either_order(case, high, low):
    code, figures, text = check(CASES / f"{case}.spice")
    assert code == 1
    assert figures["dac_error_spread_ff"] == pytest.approx(0.10, abs=1e-6)
    assert f"highest: {high}, lowest: {low}" in text


def test_four_term_known_passes():
    # unequal terms in every unit, each summing to 3.10 fF; DBP2 0.04 fF low through TOPN
    code, figures, _ = check(CASES / "four_term_known.spice")
    assert code == 0
    assert figures["dbp2_error_ff"] == pytest.approx(3.06, abs=1e-6)
    assert figures["dbn4_error_ff"] == pytest.approx(3.80 + 0.72 - 0.72 - 0.70, abs=1e-6)
    assert figures["dac_error_spread_ff"] == pytest.approx(0.04, abs=1e-6)
    assert figures["vg_difference_ff"] == pytest.approx(-0.30, abs=1e-6)


@pytest.mark.parametrize("case, high, low", [("four_term_high_first", "dbp0", "dbn6"),
                                             ("four_term_low_first", "dbn6", "dbp0")])
def test_four_term_error_in_either_order(case, high, low):
    # the errors come through the virtual grounds and the other side's top plate: the own top
    # plates alone spread by 0.03 fF and would pass
    code, figures, text = check(CASES / f"{case}.spice")
    assert code == 1
    assert figures["dac_error_spread_ff"] == pytest.approx(0.35, abs=1e-6)
    assert figures["dac_topplate_spread_ff"] == pytest.approx(0.03, abs=1e-6)
    assert figures[f"{high}_error_ff"] == pytest.approx(3.30, abs=1e-6)
    assert figures[f"{low}_error_ff"] == pytest.approx(2.95, abs=1e-6)
    assert f"highest: {high}, lowest: {low}" in text
    assert "over the limit of 0.05 fF" in text


def test_virtual_ground_balance_fails():
    code, figures, _ = check(CASES / "virtual_ground_unbalanced.spice")
    assert code == 1
    assert figures["vg_difference_ff"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("case", ["net_missing", "four_term_vg_missing", "value_garbled", "not_a_netlist",
                                  "absent"])
def test_bad_input_fails(case):
    code, figures, _ = check(CASES / f"{case}.spice")
    assert code == 2
    assert "dac_error_spread_ff" not in figures


def test_input_coupling_known():
    # BSP to VGP in two capacitors; INN couples to neither virtual ground
    code, figures, text = check(CASES / "input_known.spice")
    assert code == 0
    assert figures["vg_input_own_ff"] == pytest.approx(4.30, abs=1e-6)
    assert figures["vg_input_cross_ff"] == pytest.approx(3.55, abs=1e-6)
    assert figures["vg_input_largest_ff"] == pytest.approx(2.20, abs=1e-6)
    assert "vg_input_largest: bsn to vgn" in text
    assert "inp: VGP 0.0300, VGN 0.0000 fF" in text
    assert "inn: VGP 0.0000, VGN 0.0000 fF" in text
    assert figures["dac_error_spread_ff"] == pytest.approx(0.04, abs=1e-6)
    assert figures["vg_difference_ff"] == pytest.approx(-0.42, abs=1e-6)


def test_input_net_missing_fails():
    code, figures, text = check(CASES / "input_missing.spice")
    assert code == 2
    assert "nets missing: bsn" in text
    assert "vg_input_own_ff" not in figures
