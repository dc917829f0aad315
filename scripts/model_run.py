"""Real-number model of the modulator in Icarus: its parameters, runs and amplitude sweep."""

import subprocess
from pathlib import Path

import numpy as np

import phasmid_meas as meas

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "phasmid_mod.sv", ROOT / "tb" / "model_run.sv")
SWEEP_DBFS = (-40.0, -20.0, -10.0, -6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5)
WARMUP, CYCLES, SIGNAL_BIN = 64, 8192, 41
BAND_BINS = CYCLES // 64


def parameters(quant, integrators, vref, noise=True, offsets=True):
    """Model parameters from the block figures; trip points are taps plus offsets in
    summing-node volts, and each DAC unit is the mean of its P and N units."""
    params = {"g_u": quant["g_u"], "g_1": quant["g_1"], "g_2": quant["g_2"], "vref": vref}
    for index in range(7):
        trip = quant["trip_v"][index] if offsets else quant["tap_v"][index]
        params[f"trip_{index}"] = trip
        params[f"dac_{index}"] = (integrators["dac_p_ff"][index] + integrators["dac_n_ff"][index]) / 2
    params["cs1"] = (integrators["cs1_p_ff"] + integrators["cs1_n_ff"]) / 2
    params["ci1"] = integrators["ci1_ff"]
    for name in ("a1", "a2", "tau1_ns", "tau2_ns", "slew1_v_per_us", "slew2_v_per_us", "swing1_v",
                 "swing2_v", "t_int_ns"):
        params[name] = integrators[name]
    params["noise_v"] = integrators["noise_v"] if noise else 0.0
    for name, value in params.items():
        if not np.isfinite(value):
            raise meas.RecordError(f"model parameter {name} is {value}")
    return params


def write_parameters(path, params):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in params.items()))


def compile_model(folder):
    """Compile the model and its run bench once in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise meas.RecordError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run(folder, params, stimulus, seed=1, name="run"):
    """Codes (0..7) of the model, one for each stimulus value (differential volts)."""
    folder = Path(folder)
    program = folder / "model.vvp"
    if not program.exists():
        program = compile_model(folder)
    param_file, stimulus_file, codes_file = (folder / f"{name}.{suffix}" for suffix in ("params", "stim", "codes"))
    write_parameters(param_file, params)
    np.savetxt(stimulus_file, np.asarray(stimulus, float), fmt="%.9e")
    codes_file.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={param_file.name}", f"+seed={seed}",
                           f"+stimulus={stimulus_file.name}", f"+codes={codes_file.name}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr \
            or not codes_file.exists():
        raise meas.RecordError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    codes = np.loadtxt(codes_file, dtype=int, ndmin=1)
    if codes.size != len(stimulus) or codes.min() < 0 or codes.max() > 7:
        raise meas.RecordError(f"model run {name}: {codes.size} codes for {len(stimulus)} inputs")
    return codes


def sine(amplitude_dbfs, cycles=CYCLES, warmup=WARMUP, signal_bin=SIGNAL_BIN):
    """Coherent sine of the sweep, full scale 1 V differential peak, after a warm-up."""
    index = np.arange(warmup + cycles)
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * signal_bin * index / cycles)


def sweep(folder, params, seed=1, levels=SWEEP_DBFS):
    """SNDR at each amplitude of the sweep, in one run of the model."""
    stimulus = np.concatenate([sine(level) for level in levels])
    codes = run(folder, params, stimulus, seed, "sweep").reshape(len(levels), WARMUP + CYCLES)
    results = []
    for level, record in zip(levels, codes):
        result = meas.sndr(meas.code_to_output(record[WARMUP:]), SIGNAL_BIN, BAND_BINS)
        results.append((level, result["sndr_db"]))
        print(f"model at {level:+5.1f} dBFS: SNDR {result['sndr_db']:.2f} dB", flush=True)
    return results


def peak(results):
    """(amplitude in dBFS, SNDR in dB) of the highest SNDR of a sweep."""
    if not results:
        raise meas.RecordError("an empty sweep")
    return max(results, key=lambda item: item[1])
