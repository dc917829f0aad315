"""Model bench: the blocks' figures at this corner and draw, then the model over an amplitude sweep."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import blocks_int
import blocks_quant
import model_run
import phasmid_meas as meas


def corner():
    """Header, netlist, run folder, references and seed that signoff gives a command bench."""
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ["SIGNOFF_DIR"]),
                "vref": float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"]),
                "seed": int(os.environ.get("SIGNOFF_SEED") or 1), "name": os.environ.get("SIGNOFF_CORNER", "?")}
    except (KeyError, ValueError) as error:
        meas.fail(f"not run by signoff, or a variable is missing: {error}")


def simulate_blocks(header, netlist, folder, mode):
    """Every figure the model takes, simulated in this run: quantizer, integrators, DAC, noise."""
    print(f"simulating the quantizer's figures ({mode} mode)", flush=True)
    quant = blocks_quant.simulate(header, netlist, Path(folder) / "quant", mode)
    print(f"simulating the integrators' figures and the DAC units ({mode} mode)", flush=True)
    integrators = blocks_int.simulate(header, netlist, Path(folder) / "integrators", mode)
    return quant, integrators


def report_blocks(quant, integrators):
    """The block figures that the model takes, as printed figures of the bench."""
    g = quant["g_u"]
    meas.say("g_u", g)
    meas.say("g_1_over_g_u", quant["g_1"] / g)
    meas.say("g_2_over_g_u", quant["g_2"] / g)
    meas.say("offset_worst_mv", 1e3 * max(abs(value) for value in quant["offset_v"]))
    meas.say("a1_db", 20 * np.log10(integrators["a1"]))
    meas.say("a2_db", 20 * np.log10(integrators["a2"]))
    meas.say("tau1_ns", integrators["tau1_ns"])
    meas.say("slew1_v_per_us", integrators["slew1_v_per_us"])
    units = np.concatenate([integrators["dac_p_ff"], integrators["dac_n_ff"]])
    meas.say("dac_spread_pct", 100 * (units.max() - units.min()) / units.mean())
    print("note: the noise is an estimate from .noise, not a transient noise simulation", flush=True)
    meas.say("noise_estimate_uv", 1e6 * integrators["noise_v"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("fast", "slow"))
    options = parser.parse_args()
    run = corner()
    print(f"model_{options.mode} at {run['name']}, draw seed {run['seed']}", flush=True)
    try:
        quant, integrators = simulate_blocks(run["header"], run["netlist"], run["folder"], options.mode)
        report_blocks(quant, integrators)
        params = model_run.parameters(quant, integrators, run["vref"])
        results = model_run.sweep(run["folder"] / "model", params, run["seed"])
        (run["folder"] / "sweep.csv").write_text("amplitude_dbfs,sndr_db\n" + "".join(f"{level},{sndr}\n" for level, sndr in results))
        level, best = model_run.peak(results)

        # the offsets' share at the peak, offsets zeroed (noise and everything else as measured)
        no_offsets = model_run.parameters(quant, integrators, run["vref"], offsets=False)
        alone = model_run.sweep(run["folder"] / "model", no_offsets, run["seed"], levels=(level,))
    except (meas.RecordError, KeyError, ValueError, OSError) as error:
        meas.fail(str(error))
    meas.say("peak_sndr_db", best)
    meas.say("peak_dbfs", level)
    meas.say("peak_sndr_no_offsets_db", alone[0][1])


if __name__ == "__main__":
    sys.exit(main())
