"""sine_fast post-processing: SNDR of the thermometer record, and the model on the same stimulus."""

import argparse
import os
import re
from pathlib import Path

import numpy as np

import model_bench
import model_run
import phasmid_meas as meas

SAMPLE_PHASE = 0.52


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, default=32, help="clock cycles left out at the start")
    parser.add_argument("--cycles", type=int, default=1024, help="clock cycles in the spectrum")
    parser.add_argument("--bin", type=int, default=5, help="signal bin")
    parser.add_argument("--record", default="thermo.txt")
    parser.add_argument("--amplitude-dbfs", type=float, default=-2.0, help="the deck's sine")
    parser.add_argument("--model", choices=("fast", "slow"), help="also run the model in this mode")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / options.record}", flush=True)
    try:
        y = meas.thermometer_output(folder / options.record, vdd, options.cycles, options.skip)
        result = meas.sndr(y, options.bin, options.cycles // 64)
    except meas.RecordError as error:
        meas.fail(str(error))
    meas.say("sndr_db", result["sndr_db"])
    meas.say("snr_db", result["snr_db"])
    meas.say("thd_db", result["thd_db"])
    meas.say("mean_code", float(y.mean()))
    if options.model:
        compare_model(folder, options, y, result["sndr_db"])

    # CPU seconds per modulator cycle, from ngspice's own account in the run's log
    log = folder / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace")) if log.exists() else []
    if found:
        meas.say("cpu_s_per_cycle", float(found[-1]) / (options.skip + options.cycles))
    else:
        print("note: run.log gives no analysis time, so no seconds per cycle", flush=True)


def run_header(folder):
    """The run's models, corner and parameters: the deck's lines before it includes the cells."""
    lines = (folder / "run.sp").read_text().splitlines()
    marker = ".include cells.spice"
    if marker not in lines or not (folder / "cells.spice").exists():
        raise meas.RecordError(f"{folder}: run.sp does not include cells.spice, or cells.spice is missing")
    header = folder / "model_header.spice"
    header.write_text("\n".join(lines[:lines.index(marker)]) + "\n")
    return header


def compare_model(folder, options, y, sndr_db):
    """The model on the deck's sine, noise off, with blocks simulated in this run: its SNDR and the
    largest difference in code histogram against the transistors.

    The code read at CLK rise skip + j was decided at the strobe of cycle skip + j - 1, where the
    model's code of that cycle stands. The loop is chaotic: sampling instants 1 ns apart give
    1024-cycle records whose SNDR scatters by about 3 dB (doc/notes.md), so the model's figures
    are the mean over eight sampling instants spread over 3.5 ns around the strobe."""
    try:
        quant, integrators = model_bench.simulate_blocks(str(run_header(folder)), str(folder / "cells.spice"),
                                                         folder, options.model)
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        params = model_run.parameters(quant, integrators, vref, noise=False)
        index = np.arange(options.skip + options.cycles)
        results, histograms = [], []
        for phase in SAMPLE_PHASE + 0.004 * (np.arange(8) - 3.5):
            stimulus = 10 ** (options.amplitude_dbfs / 20) * np.sin(2 * np.pi * options.bin * (index + phase) / options.cycles)
            codes = model_run.run(folder / "model", params, stimulus, name="sine")
            record = codes[options.skip - 1:options.skip - 1 + options.cycles]
            results.append(meas.sndr(meas.code_to_output(record), options.bin, options.cycles // 64)["sndr_db"])
            histograms.append(np.bincount(record, minlength=meas.LEVELS + 1))
            print(f"model, sampled {phase:.3f} of a period after CLK's rise: SNDR {results[-1]:.2f} dB", flush=True)
    except (meas.RecordError, KeyError, ValueError, OSError) as error:
        meas.fail(str(error))
    levels = np.arange(-meas.LEVELS, meas.LEVELS + 1, 2) / meas.LEVELS
    histogram = np.array([np.sum(np.isclose(y, level)) for level in levels])
    model_histogram = np.mean(histograms, axis=0)
    print("code histogram, transistors: " + " ".join(f"{count:6d}" for count in histogram), flush=True)
    print("code histogram, model mean:  " + " ".join(f"{count:6.1f}" for count in model_histogram), flush=True)
    meas.say("model_sndr_db", float(np.mean(results)))
    meas.say("model_sndr_spread_db", float(np.std(results)))
    meas.say("model_sndr_diff_db", abs(float(np.mean(results)) - sndr_db))
    meas.say("model_hist_diff_pct", 100 * float(np.max(np.abs(histogram - model_histogram))) / options.cycles)


if __name__ == "__main__":
    main()
