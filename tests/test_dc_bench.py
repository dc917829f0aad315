"""Tests of the DC bench's own measurements: decision margin, rawfile reader, input steps."""

import numpy as np
import pytest

import dc_bench
import phasmid_meas as meas


def square(time, rises, falls, vdd=1.8):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave[(time >= rise) & (time < fall)] = vdd
    return wave


def timing(d_edges, ph2_rise=102e-9):
    time = np.arange(0, 250e-9, 0.05e-9)
    raw = {"time": time,
           "v(xdut.ph1)": square(time, [0.0], [100e-9]),
           "v(xdut.ph2)": square(time, [ph2_rise], [160e-9])}
    for index in range(7):
        raw[f"v(d{index})"] = np.zeros_like(time)
    for index, edge in d_edges.items():
        raw[f"v(d{index})"] = square(time, [edge], [1.0])
    return raw


def test_margin_of_an_early_decision():
    margin = dc_bench.decision_margin_ns(timing({0: 100.5e-9}), 1.8)
    print(f"margin {margin:.3f} ns")
    assert margin == pytest.approx(1.5, abs=0.06)


def test_worst_margin_in_both_orders():
    early_late = dc_bench.decision_margin_ns(timing({0: 100.5e-9, 1: 103e-9}), 1.8)
    late_early = dc_bench.decision_margin_ns(timing({0: 103e-9, 1: 100.5e-9}), 1.8)
    assert early_late == pytest.approx(-1.0, abs=0.06)
    assert late_early == pytest.approx(-1.0, abs=0.06)


def test_no_decision_fails():
    with pytest.raises(meas.RecordError):
        dc_bench.decision_margin_ns(timing({}), 1.8)


def write_raw(path, names, table, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = ("\n".join(header) + "\nBinary:\n").encode() + table.astype(np.float64).tobytes()
    path.write_bytes(data[:len(data) - cut])
    return path


def test_rawfile_is_read_by_name(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2])
    raw = dc_bench.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(d0)"], table))
    assert np.array_equal(raw["v(d0)"], table[:, 1])


def test_truncated_rawfile_fails(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2])
    with pytest.raises(meas.RecordError):
        dc_bench.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(d0)"], table, cut=8))
    (tmp_path / "b.raw").write_text("Title: no data\n")
    with pytest.raises(meas.RecordError):
        dc_bench.read_raw(tmp_path / "b.raw")


def test_steps_hold_each_input_for_its_window():
    period = 125e-9
    words = dc_bench.steps(period, 1).split()
    times, volts = np.array(words[0::2], float), np.array(words[1::2], float)
    for index, value in enumerate(dc_bench.INPUTS_V):
        middle = (dc_bench.WARMUP + index * 136 + 70) * period
        assert np.interp(middle, times, volts) == pytest.approx(0.8 + value / 2)
    negative = np.array(dc_bench.steps(period, -1).split()[1::2], float)
    assert np.allclose(volts + negative, 1.6)
