"""DC transfer of a dc_fast or dc_slow run, transistors and the model, from its dc_means.csv, as a PNG."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import phasmid_meas as meas  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="dc_means.csv of a dc run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    print(f"reading {options.table}", flush=True)
    with open(options.table) as handle:
        rows = list(csv.DictReader(handle))
    inputs = np.array([float(row["input_v"]) for row in rows])
    means = np.array([float(row["mean_output_v"]) for row in rows])
    errors = np.array([meas.percent_fs(mean - value) for value, mean in zip(inputs, means)])
    model = np.array([float(row["model_mean_output_v"]) for row in rows]) if "model_mean_output_v" in rows[0] else None

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    transfer.plot([-1, 1], [-1, 1], color="grey", lw=0.6)
    transfer.plot(inputs, means, "o", ms=4, label="transistors")
    if model is not None:
        transfer.plot(inputs, model, "x", ms=5, label="model")
        transfer.legend(fontsize=7)
    transfer.set_xlabel("input (V differential)")
    transfer.set_ylabel("mean output (V)")
    transfer.grid(True, lw=0.3)
    error.bar(inputs - 0.03, errors, width=0.06, label="transistors")
    if model is not None:
        error.bar(inputs + 0.03, [meas.percent_fs(m - value) for value, m in zip(inputs, model)], width=0.06,
                  label="model")
        error.legend(fontsize=7)
    error.axhline(1.0, color="red", lw=0.8, ls="--")
    error.set_xlabel("input (V differential)")
    error.set_ylabel("|error| (%FS)")
    error.grid(True, lw=0.3)
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.png)
    print(f"wrote {options.png}: worst {errors.max():.3f} %FS", flush=True)


if __name__ == "__main__":
    main()
