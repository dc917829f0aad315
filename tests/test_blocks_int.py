"""Tests of the integrator figures' parsing and arithmetic on records with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

import spice_deck

import blocks_int

CASES = Path(__file__).parent / "cases"
DAC_LOG = CASES / "blocks_int_dac.log"
KT = 1.380649e-23 * 300.15


# DAC deck's log

def test_units_cs1_ci1_and_ph2_from_a_tt_log():
    figures = blocks_int.dac_figures(DAC_LOG.read_text())
    assert figures["dac_p_ff"][0] == pytest.approx(193.255 * (1 + 0.0053194e-2), abs=1e-6)
    assert figures["dac_n_ff"][6] == pytest.approx(193.255 * (1 - 0.00447596e-2), abs=1e-6)
    assert len(figures["dac_p_ff"]) == len(figures["dac_n_ff"]) == 7
    assert figures["cs1_p_ff"] == pytest.approx(7 * 193.255 * 1.00788676, abs=1e-6)
    assert figures["cs1_n_ff"] == pytest.approx(7 * 193.255 * 1.00792736, abs=1e-6)
    assert figures["ci1_ff"] == pytest.approx((1359.1 + 1357.45) / 2)
    assert figures["t_ph2_ns"] == pytest.approx(60.119)


def test_missing_or_repeated_figure_fails():
    text = DAC_LOG.read_text()
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("ci1_n_ff = 1357.45\n", ""))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text + "dac_p3_pct = 0.001\n")
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("cs_p_pct = 0.788676", "cs_p_pct = nan"))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("t_ph2_ns = 60.119", "t_ph2_ns = 60,119"))


def test_figures_out_of_sense_fail():
    text = DAC_LOG.read_text()
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("dac_unit_ff = 193.255", "dac_unit_ff = 1.93255e-13"))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("ci1_p_ff = 1359.1", "ci1_p_ff = 679.5"))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("out_to_fb = 0.99884", "out_to_fb = -0.99884"))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.dac_figures(text.replace("t_ph2_ns = 60.119", "t_ph2_ns = 120.2"))


def test_integration_window_follows_the_period():
    assert blocks_int.integration_window_ns(60.119, 125e-9) == pytest.approx(60.119)
    assert blocks_int.integration_window_ns(60.119, 1e-6) == pytest.approx(497.619)


# ngspice logs and records

def test_trouble_in_a_log():
    text = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                      "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "held: AC written"])
    assert spice_deck.log_trouble(text) == []
    for line in ("Error: no such vector onoise_spectrum", "doAnalyses: Too many iterations without convergence",
                 "noise simulation(s) aborted", "meas tran ph2rise failed!", "ERROR: fatal error in ngspice"):
        assert spice_deck.log_trouble(text + "\n" + line) == [line]


def test_wrdata_record_is_read_and_checked(tmp_path):
    scale = np.array([10.0, 100.0, 1000.0])
    rows = np.column_stack([scale, [1, 2, 3], scale, [4, 5, 6]])
    np.savetxt(tmp_path / "good.txt", rows)
    read_scale, vectors = blocks_int.read_vectors(tmp_path / "good.txt", 2)
    assert np.array_equal(read_scale, scale) and np.array_equal(vectors[:, 1], [4, 5, 6])
    rows[1, 2] = 101.0
    np.savetxt(tmp_path / "scales.txt", rows)
    with pytest.raises(spice_deck.DeckError):
        blocks_int.read_vectors(tmp_path / "scales.txt", 2)
    with pytest.raises(blocks_int.meas.RecordError):
        blocks_int.read_vectors(tmp_path / "good.txt", 3)
    with pytest.raises(blocks_int.meas.RecordError):
        blocks_int.read_vectors(tmp_path / "missing.txt", 2)


def test_deck_takes_header_cells_and_parameters_after_its_title(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    name = spice_deck.write_deck(tmp_path, blocks_int.HELD_DECK, header, cells, blocks_int.held_params("slow"))
    lines = (tmp_path / name).read_text().splitlines()
    assert lines[0].startswith("* model_int_held")
    assert lines[1] == f".include {header.resolve()}" and lines[2] == f".include {cells.resolve()}"
    assert lines[3].startswith(".param slow={vdd} period=1e-06 fnoise=122.070312 tslew=4e-08 tback=5e-07 ")
    assert lines[-1] == ".end"
    with pytest.raises(spice_deck.DeckError):
        spice_deck.write_deck(tmp_path, blocks_int.DAC_DECK, tmp_path / "none.spice", cells)


# Gain, slew, clip level and tau

def test_ota_gain_at_the_first_frequency():
    assert blocks_int.ota_gain([10, 100], [2.0, 1.9], [2e-3, 2e-3]) == pytest.approx(1000)
    with pytest.raises(spice_deck.DeckError):
        blocks_int.ota_gain([1e3, 1e4], [2.0, 1.9], [2e-3, 2e-3])
    with pytest.raises(spice_deck.DeckError):
        blocks_int.ota_gain([10, 100], [2e-3, 1.9], [2e-3, 2e-3])


def held_record(slew=100e6, clip=1.6, tau=5e-9, kick=0.2, period=125e-9):
    """A held step from zero that kicks up, slews down to -clip and returns to zero."""
    time = np.arange(0, 1.2 * period, 0.05e-9)
    tslew, tback = 0.04 * period, 0.5 * period
    out = np.zeros_like(time)
    down = (time >= tslew) & (time < tback)
    t = time[down] - tslew
    ramp = kick * np.exp(-t / 0.2e-9) - slew * np.clip(t - 0.5e-9, 0, None)
    out[down] = np.maximum(ramp, -clip)
    back = time >= tback
    t = time[back] - tback
    linear = slew * tau
    slewing = (clip - linear) / slew
    out[back] = np.where(t < slewing, -clip + slew * t, -linear * np.exp(-(t - slewing) / tau))
    return time, out, tback


def test_held_step_with_known_slew_clip_and_tau():
    time, out, tback = held_record()
    figures = blocks_int.held_step(time, out, tback)
    assert figures["slew_v_per_us"] == pytest.approx(100, rel=0.01)
    assert figures["swing_v"] == pytest.approx(1.6, rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(5, rel=0.02)
    slower = blocks_int.held_step(*held_record(slew=50e6, tau=10e-9))
    assert slower["slew_v_per_us"] == pytest.approx(50, rel=0.01)
    assert slower["tau_ns"] == pytest.approx(10, rel=0.02)


def test_held_step_that_does_not_clip_or_goes_the_wrong_way_fails():
    with pytest.raises(spice_deck.DeckError):
        blocks_int.held_step(*held_record(clip=1.99))
    time, out, tback = held_record()
    with pytest.raises(spice_deck.DeckError):
        blocks_int.held_step(time, -out, tback)
    with pytest.raises(spice_deck.DeckError):
        blocks_int.held_step(*held_record(slew=5e6))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.held_step(time[: len(time) // 2], out[: len(time) // 2], tback)


# Noise

def test_power_law_integral():
    freq = np.logspace(0, 1, 3)
    assert blocks_int.integrate(freq, 1 / freq ** 2) == pytest.approx(0.9)
    assert blocks_int.integrate(freq, 1 / freq) == pytest.approx(math.log(10))
    assert blocks_int.integrate(freq, np.full(3, 2.0)) == pytest.approx(18)
    with pytest.raises(spice_deck.DeckError):
        blocks_int.integrate(freq[::-1], np.ones(3))
    with pytest.raises(spice_deck.DeckError):
        blocks_int.integrate(freq, -np.ones(3))


def test_sampled_noise_of_a_switch_on_a_capacitor():
    """kT/C charge of 3 pF through a 100-Ohm switch, and a flat density across Ci."""
    resistance, capacitance = 100.0, 3e-12
    freq = np.logspace(2, 12, 201)
    omega = 2 * np.pi * freq
    current = np.sqrt(4 * KT * resistance) * omega * capacitance / np.abs(1 + 1j * omega * resistance * capacitance)
    across = np.full_like(freq, 1e-8)
    ktc, ota = blocks_int.sampled_noise(freq, current, freq, across, cs_ff=1500, ci_ff=1000)
    assert ktc == pytest.approx(math.sqrt(KT * capacitance) / 1.5e-12, rel=0.01)
    assert ota == pytest.approx(1e-8 * math.sqrt(1e12 - 1e2) * 1000 / 1500, rel=1e-6)


# Command line

def test_command_line_prints_every_figure(monkeypatch, capsys):
    figures = {name: 1.0 for name in blocks_int.FIGURES}
    figures["dac_p_ff"] = [193.0 + k for k in range(7)]
    figures["dac_n_ff"] = [194.0] * 7
    monkeypatch.setattr(blocks_int, "simulate", lambda *args: figures)
    monkeypatch.setattr("sys.argv", ["blocks_int.py", "fast", "--header", "h", "--netlist", "n", "--folder", "f"])
    assert blocks_int.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "dac_p_ff_0 = 193" in lines and "dac_p_ff_6 = 199" in lines and "dac_n_ff_3 = 194" in lines
    assert "a1 = 1" in lines and "ci1_ff = 1" in lines
    assert len(lines) == len(blocks_int.FIGURES) - 2 + 14


def test_command_line_failure_prints_no_figure(monkeypatch, capsys):
    def fail(*args):
        raise spice_deck.DeckError("model_int_held.sp: ngspice failed")
    monkeypatch.setattr(blocks_int, "simulate", fail)
    monkeypatch.setattr("sys.argv", ["blocks_int.py", "slow", "--header", "h", "--netlist", "n", "--folder", "f"])
    with pytest.raises(SystemExit) as stop:
        blocks_int.main()
    assert stop.value.code == 1
    assert "=" not in capsys.readouterr().out
