"""Real-number model: thresholds, DAC units and the ideal loop against known answers."""

import numpy as np
import pytest

import model_run
import phasmid_meas as meas

G = 0.19


def ideal_params(**changes):
    params = {"g_u": G, "g_1": 2 * G, "g_2": G, "vref": 1.0, "cs1": 7.0, "ci1": 7.0, "a1": 1e12,
              "a2": 1e12, "tau1_ns": 0.0, "tau2_ns": 0.0, "slew1_v_per_us": 1e12, "slew2_v_per_us": 1e12,
              "swing1_v": 1e3, "swing2_v": 1e3, "t_int_ns": 55.0, "noise_v": 0.0}
    for index in range(7):
        params[f"trip_{index}"] = G * 2 * (index - 3) / 7
        params[f"dac_{index}"] = 1.0
    params.update(changes)
    return params


def reference_loop(u, dac=None, trips=None):
    """The plan's loop in numpy: x1 += u - v, x2 += x1, w = u + 2 x1 + x2, units of 1/7 each."""
    dac = np.ones(7) if dac is None else np.asarray(dac)
    trips = 2 * (np.arange(7) - 3) / 7 if trips is None else np.asarray(trips)
    x1 = x2 = 0.0
    codes = []
    for value in u:
        decisions = (value + 2 * x1 + x2) > trips
        feedback = np.sum(dac * np.where(decisions, 1.0, -1.0)) / 7
        x1, x2 = x1 + value - feedback, x2 + x1
        codes.append(int(decisions.sum()))
    return np.array(codes)


def first_high(u, codes, level):
    """Smallest input whose code exceeds `level`."""
    return float(np.min(np.asarray(u)[codes > level]))


def test_trip_shift_moves_threshold_by_shift_over_g(tmp_path):
    # With no integrator paths on the summing node, code k follows u > trip_k / g_u every cycle
    ramp = np.linspace(-0.2, 0.4, 1201)
    base = ideal_params(g_1=0.0, g_2=0.0)
    shifted = ideal_params(g_1=0.0, g_2=0.0, trip_3=base["trip_3"] + 0.010)
    before = first_high(ramp, model_run.run(tmp_path, base, ramp, name="base"), 3)
    after = first_high(ramp, model_run.run(tmp_path, shifted, ramp, name="shifted"), 3)
    print(f"threshold in w moved by {1e3 * (after - before):.2f} mV")
    assert after - before == pytest.approx(0.010 / G, abs=0.0006)


def test_ideal_blocks_give_the_ideal_loop(tmp_path):
    u = model_run.sine(-2.0)
    codes = model_run.run(tmp_path, ideal_params(), u)
    reference = reference_loop(u)
    model = meas.sndr(meas.code_to_output(codes[model_run.WARMUP:]), model_run.SIGNAL_BIN, model_run.BAND_BINS)
    ideal = meas.sndr(meas.code_to_output(reference[model_run.WARMUP:]), model_run.SIGNAL_BIN, model_run.BAND_BINS)
    print(f"model {model['sndr_db']:.2f} dB, ideal loop {ideal['sndr_db']:.2f} dB")
    assert np.mean(codes != reference) < 0.01
    assert model["sndr_db"] == pytest.approx(ideal["sndr_db"], abs=0.2)
    assert 76 < model["sndr_db"] < 84


def test_dac_unit_error_gives_its_harmonic(tmp_path):
    # A top unit 3 % large bends the transfer only where D6 is set: an even and odd distortion
    # that the plan's loop with the same units shows too
    units = np.ones(7)
    units[6] = 1.03
    u = model_run.sine(-2.0)
    codes = model_run.run(tmp_path, ideal_params(dac_6=1.03), u)
    reference = reference_loop(u, dac=units)
    model = meas.sndr(meas.code_to_output(codes[model_run.WARMUP:]), model_run.SIGNAL_BIN, model_run.BAND_BINS)
    ideal = meas.sndr(meas.code_to_output(reference_loop(u)[model_run.WARMUP:]), model_run.SIGNAL_BIN,
                      model_run.BAND_BINS)
    known = meas.sndr(meas.code_to_output(reference[model_run.WARMUP:]), model_run.SIGNAL_BIN, model_run.BAND_BINS)
    print(f"THD: model {model['thd_db']:.1f} dB, loop with the same unit {known['thd_db']:.1f} dB, ideal {ideal['thd_db']:.1f} dB")
    assert model["thd_db"] == pytest.approx(known["thd_db"], abs=1.0)
    assert model["thd_db"] > ideal["thd_db"] + 15


def test_finite_gain_leaks_by_the_plan_pole(tmp_path):
    # An open loop of int1 alone is not reachable, so check the DC mean: a gain of 100 leaks
    # int1 but the mean still follows the input within the averaging residual
    u = np.full(2000, 0.3)
    codes = model_run.run(tmp_path, ideal_params(a1=100.0, a2=100.0), u)
    assert np.mean(meas.code_to_output(codes[200:])) == pytest.approx(0.3, abs=0.01)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(meas.RecordError):
        model_run.run(tmp_path, {**ideal_params(), "gain_typo": 1.0}, np.zeros(10))


def test_parameters_take_offsets_or_taps():
    quant = {"g_u": G, "g_1": 2 * G, "g_2": G, "tap_v": [0.1 * k for k in range(7)],
             "trip_v": [0.1 * k + 0.005 for k in range(7)]}
    integrators = {"dac_p_ff": [190.0] * 7, "dac_n_ff": [192.0] * 7, "cs1_p_ff": 1330.0, "cs1_n_ff": 1334.0,
                   "ci1_ff": 1337.0, "a1": 700.0, "a2": 800.0, "tau1_ns": 5.7, "tau2_ns": 2.0,
                   "slew1_v_per_us": 80.0, "slew2_v_per_us": 90.0, "swing1_v": 1.2, "swing2_v": 1.2,
                   "t_int_ns": 55.0, "noise_v": 1e-4}
    with_offsets = model_run.parameters(quant, integrators, 1.0)
    without = model_run.parameters(quant, integrators, 1.0, noise=False, offsets=False)
    assert with_offsets["trip_2"] == pytest.approx(0.205)
    assert without["trip_2"] == pytest.approx(0.2)
    assert with_offsets["dac_0"] == pytest.approx(191.0)
    assert with_offsets["cs1"] == pytest.approx(1332.0)
    assert with_offsets["noise_v"] == 1e-4 and without["noise_v"] == 0.0
    with pytest.raises(meas.RecordError):
        model_run.parameters(quant, {**integrators, "a1": float("nan")}, 1.0)
