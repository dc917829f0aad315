"""DC transfer of the whole modulator on transistors, five DC inputs of 8 + 128 cycles each, and
the model at the same inputs with its blocks simulated in the same run."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_bench
import model_run
import phasmid_meas as meas

ROOT = Path(__file__).resolve().parents[1]
INPUTS_V = (-0.8, -0.37, 0.03, 0.41, 0.78)
WARMUP, SETTLE, AVERAGE = 32, 8, 128
MODES = {"fast": {"period": 125e-9, "slow": "0"}, "slow": {"period": 1e-6, "slow": "vdd"}}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

DECK = """* dc_{mode}: whole modulator at five DC inputs
.include {header}
.include {netlist}
.include {root}/ip/phasmid_quant.spice
.include {root}/ip/phasmid_mod.spice
.param period={period}

* supplies and references
Vvdd vdd_s 0 {{vdd}}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {{vdd}}
Vrefp refp_s 0 {{vrefp}}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {{vrefn}}
Rrefn refn_s vrefn 10
Ibias vdd ibias 10u
Rslow {slow} slow 50

* clock and the DC steps
Vclk clk_s 0 pulse(0 {{vdd}} 0 1n 1n '0.5*period-1n' {{period}})
Rclk clk_s clk 50
Vinp inp_s 0 pwl({pwl_p})
Rinp inp_s inp 50
Vinn inn_s 0 pwl({pwl_n})
Rinn inn_s inn 50

Xdut vdd 0 inp inn vrefp vrefn ibias clk slow d0 d1 d2 d3 d4 d5 d6 phasmid_mod

* output loads
Xl0 d0 0 0 vddl vddl d0b sky130_fd_sc_hd__inv_1
Xl1 d1 0 0 vddl vddl d1b sky130_fd_sc_hd__inv_1
Xl2 d2 0 0 vddl vddl d2b sky130_fd_sc_hd__inv_1
Xl3 d3 0 0 vddl vddl d3b sky130_fd_sc_hd__inv_1
Xl4 d4 0 0 vddl vddl d4b sky130_fd_sc_hd__inv_1
Xl5 d5 0 0 vddl vddl d5b sky130_fd_sc_hd__inv_1
Xl6 d6 0 0 vddl vddl d6b sky130_fd_sc_hd__inv_1

.include {root}/tb/modulator_options.inc
.include {root}/tb/strobe_steps.inc
.tran {step} {stop}
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.ph1) v(xdut.ph2)

.control
run
write timing.raw v(xdut.ph1) v(xdut.ph2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
wrdata thermo.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
.end
"""


def steps(period, sign):
    """PWL points of one input side: each DC level held for SETTLE + AVERAGE cycles."""
    points = [(0.0, 0.8 + sign * INPUTS_V[0] / 2)]
    for index, value in enumerate(INPUTS_V):
        start = (WARMUP + index * (SETTLE + AVERAGE)) * period
        if index:
            points.append((start, points[-1][1]))
            points.append((start + 1e-9, 0.8 + sign * value / 2))
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def read_raw(path):
    """Vectors of a binary ngspice rawfile, by name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise meas.RecordError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":")[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1] for index in range(count)]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if values.size != count * points or "complex" in fields.get("Flags", ""):
        raise meas.RecordError(f"{path}: {values.size} values, {count * points} expected")
    table = values.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    above = wave > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def decision_margin_ns(raw, vdd):
    """Least time from the last D edge after a strobe (PH1's fall) to the following PH2 rise."""
    time = raw["time"]
    strobes = crossings(time, raw["v(xdut.ph1)"], vdd / 2, False)
    ph2 = crossings(time, raw["v(xdut.ph2)"], vdd / 2, True)
    margins = []
    for index in range(7):
        wave = raw[f"v(d{index})"]
        for edge in np.concatenate([crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)]):
            before = strobes[strobes <= edge]
            if not before.size:
                continue
            after = ph2[ph2 > before[-1]]
            if after.size:
                margins.append(after[0] - edge)
    if not margins:
        raise meas.RecordError("no D edge after a strobe")
    return 1e9 * min(margins)


def dc_stimulus():
    """Input of each cycle as the transistor run applies it: cycle n holds the level of its segment."""
    levels = [INPUTS_V[0]] * WARMUP
    for value in INPUTS_V:
        levels += [value] * (SETTLE + AVERAGE)
    return np.array(levels)


def model_dc(folder, mode):
    """Model means over the same strobes as the transistor windows: the code read at CLK rise
    WARMUP + first was decided at the strobe of cycle WARMUP + first - 1."""
    quant, integrators = model_bench.simulate_blocks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                     folder, mode)
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    params = model_run.parameters(quant, integrators, vref, noise=False)
    codes = model_run.run(folder / "model", params, dc_stimulus(), name="dc")
    means = []
    for index, value in enumerate(INPUTS_V):
        first = WARMUP + index * (SETTLE + AVERAGE) + SETTLE - 1
        means.append(float(np.mean(meas.code_to_output(codes[first:first + AVERAGE]))))
        print(f"input {value:+.3f} V: model mean output {means[-1]:+.5f} V", flush=True)
    return means


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = MODES[options.mode]["period"]
    cycles = WARMUP + len(INPUTS_V) * (SETTLE + AVERAGE)
    deck = DECK.format(
        mode=options.mode, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, period=period, slow=MODES[options.mode]["slow"], pwl_p=steps(period, 1),
        pwl_n=steps(period, -1), step=period / 32, stop=(cycles + 1) * period)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"dc_{options.mode}.sp").write_text(deck)
    print(f"running dc_{options.mode}: {cycles} cycles at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    done = subprocess.run(["ngspice", "-b", f"dc_{options.mode}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or trouble:
        meas.fail(f"ngspice failed ({done.returncode}): {trouble[:3]}")

    try:
        time, clock, bits = meas.read_thermometer(folder / "thermo.txt", vdd)
        rises, codes = meas.codes_at_rises(time, clock, bits, vdd, WARMUP)
        means = []
        for index, value in enumerate(INPUTS_V):
            first = index * (SETTLE + AVERAGE) + SETTLE
            window = codes[first:first + AVERAGE]
            if len(window) < AVERAGE:
                raise meas.RecordError(f"{WARMUP + len(codes)} cycles in the record, {WARMUP + first + AVERAGE} needed")
            means.append(float(np.mean(meas.code_to_output(window))))
            print(f"input {value:+.3f} V: mean output {means[-1]:+.5f} V", flush=True)
        margin = decision_margin_ns(read_raw(folder / "timing.raw"), vdd)

        # the model on the same inputs, noise off, with blocks simulated here
        model_means = model_dc(folder, options.mode)
        with open(folder / "dc_means.csv", "w") as table:
            table.write("input_v,mean_output_v,model_mean_output_v\n")
            table.writelines(f"{value},{mean},{model}\n" for value, mean, model in zip(INPUTS_V, means, model_means))
    except (meas.RecordError, KeyError, ValueError, OSError) as error:
        meas.fail(str(error))
    meas.say("tran_error_pct", meas.worst_error_pct(INPUTS_V, means))
    meas.say("decision_margin_ns", margin)
    meas.say("agreement_pct", max(meas.percent_fs(model - mean) for model, mean in zip(model_means, means)))


if __name__ == "__main__":
    sys.exit(main())
