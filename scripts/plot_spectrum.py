"""Output spectrum of a transistor sine run, from its thermometer record, as a PNG."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import phasmid_meas as meas  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="thermo.txt of a sine_fast run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--clock", type=float, default=8e6)
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--cycles", type=int, default=1024)
    parser.add_argument("--bin", type=int, default=5)
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    print(f"reading {options.record}", flush=True)
    y = meas.thermometer_output(options.record, options.vdd, options.cycles, options.skip)
    result = meas.sndr(y, options.bin, options.cycles // 64)
    window = np.hanning(len(y) + 1)[:len(y)]
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    # a full-scale sine (amplitude 1) reads 0 dBFS in its peak bin
    full_scale = (len(y) * window.mean() / 2) ** 2
    frequency = np.arange(len(spectrum)) * options.clock / len(y)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-20), lw=0.8)
    axes.axvline(options.clock / 64, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, per bin)")
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", lw=0.3)
    axes.set_title(options.title or f"SNDR {result['sndr_db']:.1f} dB in the band", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.png)
    print(f"wrote {options.png}: SNDR {result['sndr_db']:.2f} dB, THD {result['thd_db']:.1f} dB", flush=True)


if __name__ == "__main__":
    main()
