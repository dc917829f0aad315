"""Model SNDR against input amplitude, both modes, typical and worst corner, from a sign-off run."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_sweep: {path} is empty")
    return [float(row["amplitude_dbfs"]) for row in rows], [float(row["sndr_db"]) for row in rows]


def runs(spec, bench):
    """{run folder name: (levels, sndr)} of every run of a model bench."""
    found = {path.parent.name: read_sweep(path) for path in sorted((Path(spec) / bench).glob("*/sweep.csv"))}
    if not found:
        raise SystemExit(f"plot_sweep: no sweep.csv under {Path(spec) / bench}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run (build/signoff/phasmid/spec)")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for axis, mode in zip(axes, ("fast", "slow")):
        sweeps = runs(options.spec, f"model_{mode}")
        print(f"model_{mode}: {len(sweeps)} runs", flush=True)
        worst = min(sweeps, key=lambda name: max(sweeps[name][1]))
        for name, (levels, sndr) in sweeps.items():
            if name.startswith("tt"):
                axis.plot(levels, sndr, color="tab:blue", lw=0.6, alpha=0.6)
        typical = next(name for name in sweeps if name.startswith("tt"))
        axis.plot(*sweeps[typical], color="tab:blue", lw=0.6, alpha=0.6, label="tt, every draw")
        axis.plot(*sweeps[worst], color="tab:red", lw=1.2, marker="o", ms=2.5, label=f"worst: {worst}")
        axis.axhline(66, color="grey", lw=0.8, ls="--")
        axis.set_title(f"{mode} mode", fontsize=9)
        axis.set_xlabel("input amplitude (dBFS)")
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=6, loc="lower right")
        print(f"{mode}: worst peak {max(sweeps[worst][1]):.2f} dB in {worst}", flush=True)
    axes[0].set_ylabel("SNDR (dB), model")
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.png)
    print(f"wrote {options.png}", flush=True)


if __name__ == "__main__":
    main()
