"""Integrator figures and DAC units for the model, simulated at one corner and draw.

Two decks, each with the corner's header and cells. tb/model_int_dac.sp is the DAC unit bench
(tb/dac_units.inc) in fast-mode timing: the fourteen units, Cs1 and Ci1 as charge on the
virtual grounds, and PH2's high time. tb/model_int_held.sp holds both integrators in a phase at
the mode's bias: the OTA gain by AC, the sampled noise by .noise (an estimate), and the slew,
the level at which the OTA clips and the settling time constant by a step that asks for more
than the OTA can give and its return."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import phasmid_meas as meas
import settle_post
import spice_deck as deck

ROOT = Path(__file__).resolve().parents[1]
DAC_DECK = "model_int_dac.sp"
HELD_DECK = "model_int_held.sp"
UNITS = 7
FAST_PERIOD = 125e-9
MODES = {"fast": {"period": 125e-9, "slow": "0"}, "slow": {"period": 1e-6, "slow": "{vdd}"}}

# held deck, in periods: the step at 0.04, its return at 0.5, the run to 1.2, time steps of
# 1/1000 to 1/250
TSLEW, TBACK, TSTOP, TSTEP, TMAX = 0.04, 0.5, 1.2, 1e-3, 4e-3
# the outputs start within 20 mV of zero when the bench's DC paths hold
DC_PATH_V = 0.02
# the held steps ask each output for -2 V from zero (int1: all seven units; int2: -1 V to +1 V
# at its input); an output that ends within 3 % of that has not clipped
ASKED_V, CLIPPED = -2.0, 0.97
# noise from the lowest frequency of a model run of 8192 cycles
MODEL_CYCLES = 8192

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURES = ("a1", "a2", "tau1_ns", "tau2_ns", "slew1_v_per_us", "slew2_v_per_us", "swing1_v", "swing2_v",
           "t_int_ns", "noise_v", "noise_ktc_v", "noise_ota_v", "dac_p_ff", "dac_n_ff", "cs1_p_ff",
           "cs1_n_ff", "ci1_ff")


class IntError(deck.DeckError):
    """A record that is missing, garbled or out of sense."""


def read_vectors(path, count):
    """Scale and `count` vectors of a wrdata file, which writes the scale before each vector."""
    data = meas.read_columns(path, 2 * count)
    scale = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - scale[:, None]) > 1e-12 * np.maximum(np.abs(scale[:, None]), 1e-30)):
        raise IntError(f"{path}: the vectors have different scales")
    return scale, data[:, 1::2]


# DAC units, Cs1, Ci1 and PH2

def dac_figures(text):
    """Units, Cs1 and Ci1 in fF, and PH2's high time in ns, from the DAC deck's log.

    The bench prints each unit's and Cs1's error in percent against the mean unit, and the
    mean unit in fF; Ci1 per side is printed in fF."""
    unit = deck.figure(text, "dac_unit_ff")
    if not 150 < unit < 250:
        raise IntError(f"a mean unit of {unit} fF")
    result = {}
    for side in "pn":
        result[f"dac_{side}_ff"] = [unit * (1 + deck.figure(text, f"dac_{side}{k}_pct") / 100) for k in range(UNITS)]
        result[f"cs1_{side}_ff"] = UNITS * unit * (1 + deck.figure(text, f"cs_{side}_pct") / 100)
        result[f"ci1_{side}_ff"] = deck.figure(text, f"ci1_{side}_ff")
    for name in ("cs1_p_ff", "cs1_n_ff", "ci1_p_ff", "ci1_n_ff"):
        if abs(result[name] / (UNITS * unit) - 1) > 0.05:
            raise IntError(f"{name} = {result[name]:.6g}: more than 5 % from {UNITS} units")
    if any(abs(value / unit - 1) > 0.05 for side in "pn" for value in result[f"dac_{side}_ff"]):
        raise IntError("a DAC unit more than 5 % from the mean")
    if not 0.95 < deck.figure(text, "out_to_fb") < 1.05:
        raise IntError("OUT did not follow FB in the Ci1 step")
    result["ci1_ff"] = (result["ci1_p_ff"] + result["ci1_n_ff"]) / 2
    result["t_ph2_ns"] = deck.figure(text, "t_ph2_ns")
    if not 0.3 * FAST_PERIOD < 1e-9 * result["t_ph2_ns"] < 0.5 * FAST_PERIOD:
        raise IntError(f"PH2 high for {result['t_ph2_ns']} ns of a {FAST_PERIOD * 1e9:g} ns period")
    return result


def integration_window_ns(t_ph2_fast_ns, period):
    """PH2's high time at a clock period, from its time in fast-mode timing.

    The clock generator is static logic: its edges follow CLK's by delays that do not depend
    on the period, so a longer period lengthens the low half of CLK, and PH2, by half the
    difference."""
    return t_ph2_fast_ns + 0.5 * (period - FAST_PERIOD) * 1e9


# Loop gain, slew and swing

def ota_gain(freq, out, vg):
    """|v(OUT)/v(VG)| at the first frequency of the AC sweep, which must be low."""
    freq, out, vg = (np.asarray(v, float) for v in (freq, out, vg))
    if freq[0] > 100 or np.any(np.diff(freq) <= 0):
        raise IntError("the AC sweep does not start at a low frequency or does not rise")
    if out[0] <= 0 or vg[0] <= 0:
        raise IntError("no response at the first frequency of the AC sweep")
    gain = float(out[0] / vg[0])
    if not 10 < gain < 1e6:
        raise IntError(f"an OTA gain of {gain:.4g}")
    return gain


def held_step(time, out, tback, asked=ASKED_V):
    """Slew in V/us, clip level in V and tau in ns from a held step and its return.

    The step asks for more than the OTA can give. The slew is its largest rate from its first
    pass through 10 %: before it, the output carries the plates' kick against the step. It must
    have stopped by tback, short of what it asked: that is the clip level. tau is
    settle_post's, from the return to zero: the time from the output's last exit from 10 % of
    the return step to its last exit from 1 %, over ln 10."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    if len(time) < 50 or np.any(np.diff(time) <= 0) or not time[0] < tback < time[-1]:
        raise IntError("a step record that is short, whose time does not rise or ends before tback")
    first = time < tback
    start, plateau = out[0], out[first][-1]
    step = plateau - start
    if abs(step) < 0.5 * abs(asked) or np.sign(step) != np.sign(asked):
        raise IntError(f"a step of {step:.3g} V where {asked:.3g} V was asked")
    late = first & (time >= 0.8 * tback)
    if np.max(np.abs(out[late] - plateau)) > 0.01 * abs(step):
        raise IntError("the output has not stopped within 1 % by the step's return")
    if abs(step) > CLIPPED * abs(asked):
        raise IntError(f"the OTA did not clip: {step:.4g} V of the {asked:.3g} V asked")
    progress = np.sign(step) * (out - start) / abs(step)
    k = int(np.nonzero(first & (progress >= 0.1))[0][0])
    end = int(np.nonzero(first)[0][-1])
    rate = np.sign(step) * np.diff(out[k:end + 1]) / np.diff(time[k:end + 1])
    slew = float(np.max(rate)) * 1e-6

    final = out[-1]
    back = final - plateau
    if abs(back) < 0.5 * abs(step):
        raise IntError(f"a return of {back:.3g} V after a step of {step:.3g} V")
    tail = time >= time[-1] - 0.1 * (time[-1] - tback)
    if np.max(np.abs(out[tail] - final)) > 0.001 * abs(back):
        raise IntError("the output has not settled within 0.1 % by the end of the run")
    ten = settle_post.last_exit(time, out - final, 0.1 * abs(back), tback, time[-1])
    one = settle_post.last_exit(time, out - final, 0.01 * abs(back), tback, time[-1])
    if ten is None or one is None or not one > ten:
        raise IntError("the return does not pass 10 % and 1 % in turn")
    return {"slew_v_per_us": slew, "swing_v": float(abs(plateau)), "tau_ns": float(one - ten) / math.log(10) * 1e9}


# Noise

def integrate(freq, psd):
    """Integral of a spectral density over frequency, each segment taken as a power law."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(freq <= 0) or np.any(psd < 0):
        raise IntError("a noise spectrum with a frequency that does not rise or a negative density")
    total = 0.0
    for f1, f2, p1, p2 in zip(freq[:-1], freq[1:], psd[:-1], psd[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def sampled_noise(freq1, current, freq2, across_ci, cs_ff, ci_ff):
    """Noise per sample referred to u, in differential volts: (PH1, PH2).

    PH1: the current that the top-plate switches draw from VCMI, integrated to charge (its
    density over (2 pi f)^2), is what they leave on the top plates when PH1 ends; over Cs1 it
    is an input error. It is both sides' current, whose variances add; the coupling between the
    two top plates makes the difference's variance a few percent larger than the sum's. PH2:
    the voltage across Ci1 when PH2 ends stays in the integrator, while the virtual ground's own
    noise leaves with the phase; over Cs1/Ci1 it is an input error."""
    freq1 = np.asarray(freq1, float)
    charge = integrate(freq1, np.asarray(current, float) ** 2 / (2 * np.pi * freq1) ** 2)
    held = integrate(freq2, np.asarray(across_ci, float) ** 2)
    cs, ci = 1e-15 * cs_ff, 1e-15 * ci_ff
    return math.sqrt(charge) / cs, math.sqrt(held) * ci / cs


# Bench

def held_params(mode):
    """The held deck's parameters in a mode."""
    period = MODES[mode]["period"]
    return (f"slow={MODES[mode]['slow']} period={period:.9g} fnoise={1 / (MODEL_CYCLES * period):.9g} "
            f"tslew={TSLEW * period:.9g} tback={TBACK * period:.9g} tstop={TSTOP * period:.9g} "
            f"tstep={TSTEP * period:.9g} tmax={TMAX * period:.9g}")


def held_figures(folder, cs_ff, ci_ff, tback):
    """Gain, tau, swing and slew of both integrators and the noise, from the held deck's files."""
    folder = Path(folder)
    result = {}
    freq, ac = read_vectors(folder / "held_ac.txt", 4)
    for index in (1, 2):
        result[f"a{index}"] = ota_gain(freq, ac[:, 2 * index - 2], ac[:, 2 * index - 1])
    time, steps = read_vectors(folder / "held_tran.txt", 2)
    if np.any(np.abs(steps[0]) > DC_PATH_V):
        raise IntError(f"the outputs start at {steps[0]} V: an operating point without a DC path")
    for index in (1, 2):
        step = held_step(time, steps[:, index - 1], tback)
        result[f"slew{index}_v_per_us"] = step["slew_v_per_us"]
        result[f"swing{index}_v"] = step["swing_v"]
        result[f"tau{index}_ns"] = step["tau_ns"]
    freq1, current = read_vectors(folder / "held_noise1.txt", 1)
    freq2, across = read_vectors(folder / "held_noise2.txt", 1)
    ktc, ota = sampled_noise(freq1, current[:, 0], freq2, across[:, 0], cs_ff, ci_ff)
    result.update(noise_ktc_v=ktc, noise_ota_v=ota, noise_v=math.hypot(ktc, ota))
    return result


def simulate(header, netlist, folder, mode):
    """Every integrator figure of the model at the header's corner and draw."""
    if mode not in MODES:
        raise IntError(f"mode {mode}: not one of {sorted(MODES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    print("blocks_int: DAC units, Cs1, Ci1 and PH2 in fast-mode timing", flush=True)
    dac = dac_figures(deck.run_deck(folder, deck.write_deck(folder, DAC_DECK, header, netlist)))
    cs_ff = (dac["cs1_p_ff"] + dac["cs1_n_ff"]) / 2
    print(f"blocks_int: unit {np.mean(dac['dac_p_ff'] + dac['dac_n_ff']):.4f} fF, Cs1 {cs_ff:.3f} fF, "
          f"Ci1 {dac['ci1_p_ff']:.3f} and {dac['ci1_n_ff']:.3f} fF, PH2 {dac['t_ph2_ns']:.3f} ns", flush=True)

    print(f"blocks_int: held integrators in {mode} mode", flush=True)
    for stale in folder.glob("held_*.txt"):
        stale.unlink()
    deck.run_deck(folder, deck.write_deck(folder, HELD_DECK, header, netlist, held_params(mode)))
    held = held_figures(folder, cs_ff, dac["ci1_ff"], TBACK * MODES[mode]["period"])
    print(f"blocks_int: OTA gains {held['a1']:.4g} and {held['a2']:.4g}, tau {held['tau1_ns']:.4g} and "
          f"{held['tau2_ns']:.4g} ns, noise {1e6 * held['noise_v']:.4g} uV (an estimate)", flush=True)

    result = {name: held[name] for name in FIGURES if name in held}
    result.update({name: dac[name] for name in ("dac_p_ff", "dac_n_ff", "cs1_p_ff", "cs1_n_ff", "ci1_ff")})
    result["t_int_ns"] = integration_window_ns(dac["t_ph2_ns"], MODES[mode]["period"])
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    for name in ("header", "netlist", "folder"):
        if not getattr(options, name):
            parser.error(f"--{name} is needed (or its SIGNOFF_ variable)")
    try:
        figures = simulate(options.header, options.netlist, options.folder, options.mode)
    except (meas.RecordError, OSError) as error:
        meas.fail(str(error))
    for name in FIGURES:
        value = figures[name]
        if isinstance(value, list):
            for index, item in enumerate(value):
                meas.say(f"{name}_{index}", item)
        else:
            meas.say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
