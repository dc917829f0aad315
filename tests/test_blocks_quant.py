"""Tests of the quantizer figures' records and arithmetic: trip points, offsets, summing gains."""

import subprocess
import sys
from pathlib import Path

import pytest

import spice_deck

import blocks_quant as quant

CASES = Path(__file__).resolve().parent / "cases"
TAPS = [(k - 3) * 0.0476 for k in range(7)]


def trip_text(rise=(0.0001, 0.0003), fall=(-0.0002, 0.0), tap_shift=0.0, changes=None, finished=1, taps=TAPS):
    """Records of a run in which comparator k's node brackets sit at its tap plus the given pairs.

    Period 0 is the large negative input, period 1 a rising test decided 0 at the low end,
    period 2 the rising test decided 1 at the high end, period 3 the falling test decided 1,
    period 4 the falling test decided 0. changes maps (period, comparator) to fields to
    replace, by index into kind, drive, node, decision, undecided, tap."""
    fields = {}
    for k, tap in enumerate(taps):
        tests = [(0, -0.05, tap - 0.04, 0), (1, -0.001, tap + rise[0], 0), (1, 0.001, tap + rise[1], 1),
                 (2, 0.001, tap + fall[1], 1), (2, -0.001, tap + fall[0], 0)]
        for period, (kind, drive, node, up) in enumerate(tests):
            row = [kind, drive, node, up, 0, tap + tap_shift]
            for index, value in (changes or {}).get((period, k), {}).items():
                row[index] = value
            fields[period, k] = row
    lines = []
    for period in range(5):
        for index, tag in enumerate(quant.TRIP_FIELDS):
            values = " ".join(f"{fields[period, k][index]:.9g}" for k in range(7))
            lines.append(f'"{tag} {period} {values}"')
    lines.append(f"finished = {finished}")
    return "\n".join(lines) + "\n"


def test_trip_points_known_answer():
    taps, trips, offsets = quant.trip_points(trip_text())
    print("offsets, mV:", [round(1e3 * value, 4) for value in offsets])
    # rising trip at tap + 0.2 mV, falling at tap - 0.1 mV: the trip point is tap + 0.05 mV
    assert taps == pytest.approx(TAPS, abs=1e-12)
    assert trips == pytest.approx([tap + 0.05e-3 for tap in TAPS], abs=1e-12)
    assert offsets == pytest.approx([0.05e-3] * 7, abs=1e-12)


def test_offset_is_trip_less_tap():
    # the taps read 1 mV above their nominal: the offsets are 1 mV smaller, not larger
    _, trips, offsets = quant.trip_points(trip_text(tap_shift=1e-3))
    assert offsets == pytest.approx([0.05e-3 - 1e-3] * 7, abs=1e-12)
    assert trips == pytest.approx([tap + 0.05e-3 for tap in TAPS], abs=1e-12)


def test_recorded_run_at_tt():
    taps, trips, offsets = quant.trip_points((CASES / "blocks_quant_trip_tt.txt").read_text())
    # D0 by hand from the file: rising between -0.1431 (0) and -0.142909 (1), falling between
    # -0.143037 (0) and -0.142849 (1); its tap over the twelve strobes
    assert trips[0] == pytest.approx((-0.1431 - 0.142909 - 0.143037 - 0.142849) / 4, abs=1e-9)
    tap = (8 * -0.142816 + 2 * -0.142814 - 0.142813 - 0.142811) / 12
    assert taps[0] == pytest.approx(tap, abs=1e-9)
    assert offsets[0] == pytest.approx(trips[0] - tap, abs=1e-9)
    assert offsets[0] == pytest.approx(-0.159e-3, abs=1e-6)
    assert all(abs(value) < 1e-3 for value in offsets)
    assert taps[6] == pytest.approx(-taps[0], abs=1e-6)


@pytest.mark.parametrize("changes, finished, message", [
    ({}, 0, "did not finish"),
    ({(0, 1): {0: 1}}, 1, "first strobe"),
    ({(2, 2): {0: 3}}, 1, "not bracketed"),
    ({(2, 3): {4: 1}}, 1, "undecided"),
    ({(0, 4): {3: 1}}, 1, "large input"),
    ({(3, 5): {0: 1}}, 1, "wrong decision"),
    ({(2, 6): {1: -0.002}}, 1, "do not follow"),
    ({(2, 0): {2: TAPS[0] + 0.0009}}, 1, "bracket of"),
])
def test_bad_records_fail(changes, finished, message):
    with pytest.raises(spice_deck.DeckError, match=message):
        quant.trip_points(trip_text(changes=changes, finished=finished))


def test_missing_period_fails():
    text = "\n".join(line for line in trip_text().splitlines() if not line.startswith('"node 3 '))
    with pytest.raises(spice_deck.DeckError, match="same periods"):
        quant.trip_points(text)


def test_swapped_comparators_fail():
    # comparators 1 and 5 on each other's taps: the trip points no longer rise from D0 to D6
    taps = list(TAPS)
    taps[1], taps[5] = taps[5], taps[1]
    with pytest.raises(spice_deck.DeckError, match="do not rise"):
        quant.trip_points(trip_text(taps=taps))


@pytest.mark.parametrize("old, new", [('"tap 2 ', '"tap 2 0.1 '), ('"node 1 ', '"node 1 x'),
                                      ('"drive 4 -0.001 ', '"drive 4 nan ')])
def test_garbled_record_fails(old, new):
    text = trip_text()
    assert old in text
    with pytest.raises(spice_deck.DeckError):
        quant.trip_points(text.replace(old, new, 1))


def gain_text(g=(0.17, 0.34, 0.17), zero=1e-4, amplitudes=(0.4, 0.2, 0.4), others=0.0):
    rows = [f"strobe 0 {zero:.9g} 0 0 0"]
    for index in range(3):
        inputs = [others] * 3
        inputs[index] = amplitudes[index]
        rows.append(f"strobe {index + 1} {zero + g[index] * amplitudes[index]:.9g} " + " ".join(f"{v:.9g}" for v in inputs))
    return "\n".join(rows) + "\n"


def test_gains_known_answer():
    gains, zero = quant.summing_gains(gain_text())
    print(gains, zero)
    assert gains == pytest.approx({"g_u": 0.17, "g_1": 0.34, "g_2": 0.17}, rel=1e-9)
    assert zero == pytest.approx(1e-4)


def test_recorded_gains_at_tt():
    gains, zero = quant.summing_gains((CASES / "blocks_quant_gain_tt.txt").read_text())
    assert gains["g_u"] == pytest.approx((0.067735 + 2.28857e-05) / 0.4, rel=1e-6)
    assert gains["g_1"] == pytest.approx((0.0677121 + 2.28857e-05) / 0.2, rel=1e-6)
    assert gains["g_2"] == pytest.approx((0.0677006 + 2.28857e-05) / 0.4, rel=1e-6)
    assert gains["g_1"] / gains["g_u"] == pytest.approx(2.0, abs=0.01)


def test_one_x1_unit_reads_half():
    gains, _ = quant.summing_gains(gain_text(g=(0.2, 0.2, 0.2)))
    assert gains["g_1"] / gains["g_u"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    (gain_text(amplitudes=(0.4, 0.0, 0.4)), "not applied"),
    (gain_text(g=(0.17, -0.34, 0.17)), "not a passive"),
    (gain_text().replace("strobe 2 ", "strobe 7 "), "not 0 to 3"),
    (gain_text().replace("strobe 0 0.0001 0 0 0", "strobe 0 0.0001 0 0.3 0"), "input was on"),
    (gain_text(others=0.1), "another input"),
    ("", "no 'strobe' records"),
])
def test_bad_gain_records_fail(text, message):
    with pytest.raises(spice_deck.DeckError, match=message):
        quant.summing_gains(text)


def test_log_trouble():
    stdout = "strobe 0 1 2\nNo. of Data Rows : 12\n meas tran nd find sd at=1e-6 failed!\n"
    stderr = "simulation interrupted\nNote: Starting dynamic gmin stepping\nError: measure  nd  find(AT) : out of interval\n"
    assert len(spice_deck.log_trouble(stdout + "\n" + stderr)) == 2
    assert spice_deck.log_trouble("doAnalyses: pause requested\nWarning from checkvalid: vector x is not available\n")
    assert not spice_deck.log_trouble("strobe 0 1\nsimulation interrupted\ndoAnalyses: pause requested\n")
    # a paused transient's last try, as the trip deck logged it at ss_cold; an operating point
    # that fails is not followed by the interruption
    paused = ("44: condition met: stop  when time > 1.375e-07\ndoAnalyses: Too many iterations without "
              "convergence\n\ntran simulation interrupted\n45: condition met: stop  when time > 2.625e-07\n")
    assert not spice_deck.log_trouble(paused)
    assert spice_deck.log_trouble("doAnalyses: Too many iterations without convergence\nrun simulation(s) aborted\n")


def test_deck_gets_header_cells_and_period(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = spice_deck.write_deck(tmp_path, quant.TRIP_DECK, header, netlist, "period=1e-06").read_text().splitlines()
    assert deck[0].startswith("* model_quant_trip")
    assert deck[1:4] == [f".include {header.resolve()}", f".include {netlist.resolve()}", ".param period=1e-06"]
    with pytest.raises(spice_deck.DeckError, match="no such file"):
        spice_deck.write_deck(tmp_path, quant.GAIN_DECK, tmp_path / "missing.spice", netlist, "period=1e-06")


def test_figure_lines():
    lines = quant.figure_lines({"tap_v": [0.1 * k for k in range(7)], "g_u": 0.17})
    assert lines[0] == "tap_v_0 = 0" and lines[6] == "tap_v_6 = 0.6" and lines[7] == "g_u = 0.17"


def test_missing_header_prints_no_figure(tmp_path):
    script = Path(quant.__file__)
    done = subprocess.run([sys.executable, str(script), "fast", "--header", str(tmp_path / "none.spice"),
                           "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert "no such file" in done.stderr
