"""Tests of the DAC's running error under a linear gradient, on placements with known answers."""

from pathlib import Path

import pytest

from figures import run_script

import dac_gradient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def check(*args):
    return run_script("dac_gradient.py", *args)


def test_row_order_bows_six_steps():
    # DBPk and DBNk in row k+1: errors k - 3 in y, running sums -3 -5 -6 -6 -5 -3 0. In x the P
    # units sit at -1.5 2.5 -0.5 -1.5 2.5 -0.5 -1.5 pitches (mean -1/14): a side's running sum
    # peaks at 2 - 2/14 after the fifth unit, and the mirrored N side cancels it in the element
    code, figures, text = check(CASES / "gradient_row_order.txt")
    assert code == 1
    assert figures["gradient_peak_y"] == pytest.approx(6.0, abs=1e-4)
    assert figures["gradient_peak_y_element"] == pytest.approx(6.0, abs=1e-4)
    assert figures["gradient_peak_x_side_p"] == pytest.approx(2 - 2 / 14, abs=1e-4)
    assert figures["gradient_peak_x_element"] == pytest.approx(0.0, abs=1e-4)
    assert "over the limit of 2.0" in text


def test_running_peak_known_orders():
    assert dac_gradient.running_peak([1, 2, 3, 4, 5, 6, 7]) == pytest.approx(6.0)
    assert dac_gradient.running_peak([4, 2, 7, 1, 5, 3, 6]) == pytest.approx(2.0)
    # the mean is a gain error and does not count
    assert dac_gradient.running_peak([10.0] * 7) == pytest.approx(0.0)


def test_drawn_placement_within_two_steps():
    code, figures, text = check()
    assert code == 0
    assert figures["gradient_peak_y"] <= 2.0
    assert figures["gradient_peak_x"] <= 2.0
    # group centroids: exact in y, within a fourteenth of a pitch in x
    for line in text.splitlines():
        if line.startswith("centroid_"):
            x = float(line.split("x ")[1].split(",")[0])
            y = float(line.split("y ")[1].split()[0])
            assert abs(x) <= 1 / 14 + 1e-4 and abs(y) < 1e-9, line


@pytest.mark.parametrize("case", ["gradient_unit_missing", "gradient_unit_twice", "gradient_garbled",
                                  "gradient_no_pitch", "absent"])
def test_bad_input_fails(case):
    code, figures, text = check(CASES / f"{case}.txt")
    assert code == 2
    assert "gradient_peak_y" not in figures
    assert text.startswith("dac_gradient: ")
