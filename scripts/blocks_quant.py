"""Quantizer figures for the model: trip points at the seven taps and the summing gains.

With --cm-shift V it runs the trip-point deck with the drive's common mode at VCMO, VCMO + V and
VCMO - V instead, and prints how far each trip point moves on the summing node, in millivolts
and as a fraction of the node's own common-mode shift (the drive's times the attenuation)."""

import argparse
import math
import os
import sys
from pathlib import Path

import spice_deck as deck

ROOT = Path(__file__).resolve().parents[1]
LEVELS = 7
MODES = {"fast": 125e-9, "slow": 1e-6}
TRIP_DECK = "model_quant_trip.sp"
GAIN_DECK = "model_quant_gain.sp"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# widest bracket of a trip point on the node: the deck bisects to 0.2 mV, and the node follows
# its drive within a few microvolts
MAX_BRACKET_V = 0.3e-3
# kinds of strobe in the trip deck's records
LARGE_NEGATIVE, RISING, FALLING, LARGE_POSITIVE = 0, 1, 2, 3
# in the gain deck's records, an input counts as applied from 50 mV and as off below 1 mV
APPLIED_V, OFF_V = 0.05, 1e-3
GAIN_NAMES = ("g_u", "g_1", "g_2")
TRIP_FIELDS = ("kind", "drive", "node", "decision", "undecided", "tap")


class QuantError(deck.DeckError):
    """A record that is missing, garbled or out of sense."""


# Records

def records(text, tag, fields):
    """Rows of numbers from the lines that begin with tag; a garbled row fails.

    ngspice quotes a line that holds a whole vector, so quotes around a line are dropped."""
    rows = []
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise QuantError(f"{len(words) - 1} fields, not {fields}: {line.strip()}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError as error:
            raise QuantError(f"{error}: {line.strip()}") from error
        if not all(math.isfinite(value) for value in row):
            raise QuantError(f"a value that is not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise QuantError(f"no '{tag}' records")
    return rows


def strobes(text):
    """One row a comparator and strobe from the trip deck's records, sorted by period.

    The deck prints, for every period, a line of each quantity (kind, drive, node, decision,
    undecided, tap) with the period and a value for each comparator. A row is period,
    comparator, kind, drive, node, decision, undecided count, tap."""
    tables = {}
    for tag in TRIP_FIELDS:
        lines = records(text, tag, 1 + LEVELS)
        tables[tag] = {int(line[0]): line[1:] for line in lines}
        if len(tables[tag]) != len(lines):
            raise QuantError(f"a period printed twice in '{tag}'")
    periods = sorted(tables[TRIP_FIELDS[0]])
    if periods != list(range(len(periods))) or any(sorted(table) != periods for table in tables.values()):
        raise QuantError("the trip deck's records do not cover the same periods from 0 on")
    return [[period, comparator] + [tables[tag][period][comparator] for tag in TRIP_FIELDS]
            for period in periods for comparator in range(LEVELS)]


# Trip points

def trip_points(text):
    """Taps, trip points and offsets of the seven comparators, in summing-node volts.

    A rising or falling trip point lies between the node of the highest test of its kind decided
    0 and that of the lowest decided 1; the trip point is the mean of the two, and the tap the
    mean of its readings over the strobes."""
    if deck.figure(text, "finished") != 1:
        raise QuantError("the bisection did not finish within its periods")
    rows = strobes(text)
    taps, trips = [], []
    for comparator in range(LEVELS):
        own = sorted((row for row in rows if int(row[1]) == comparator), key=lambda row: row[0])
        if not own:
            raise QuantError(f"no records of comparator {comparator}")
        if int(own[0][2]) != LARGE_NEGATIVE:
            raise QuantError(f"comparator {comparator}: the first strobe is not the large negative input")
        before = None
        for row in own:
            kind, up = int(row[2]), int(row[5])
            if row[6] != 0:
                raise QuantError(f"comparator {comparator}: undecided at period {int(row[0])}")
            if kind not in (LARGE_NEGATIVE, RISING, FALLING, LARGE_POSITIVE) or up not in (0, 1):
                raise QuantError(f"comparator {comparator}: kind {kind}, decision {up} at period {int(row[0])}")
            if (kind, up) in ((LARGE_NEGATIVE, 1), (LARGE_POSITIVE, 0)):
                raise QuantError(f"comparator {comparator}: wrong decision on a large input at period {int(row[0])}")
            if kind in (RISING, FALLING) and before != kind - 1:
                raise QuantError(f"comparator {comparator}: the test at period {int(row[0])} follows the wrong decision")
            before = up
        points = [bracket(own, kind, comparator) for kind in (RISING, FALLING)]
        trips.append(sum(points) / 2)
        taps.append(sum(row[7] for row in own) / len(own))
    for name, values in (("taps", taps), ("trip points", trips)):
        if any(low >= high for low, high in zip(values, values[1:])):
            raise QuantError(f"the {name} do not rise from D0 to D6: {values}")
    offsets = [trip - tap for trip, tap in zip(trips, taps)]
    return taps, trips, offsets


def bracket(rows, kind, comparator):
    """The node midway between the highest test of a kind decided 0 and the lowest decided 1."""
    tests = [row for row in rows if int(row[2]) == kind]
    below = [row for row in tests if int(row[5]) == 0]
    above = [row for row in tests if int(row[5]) == 1]
    name = "rising" if kind == RISING else "falling"
    if not below or not above:
        raise QuantError(f"comparator {comparator}: the {name} trip point was not bracketed")
    low = max(below, key=lambda row: row[3])
    high = min(above, key=lambda row: row[3])
    if low[3] >= high[3]:
        raise QuantError(f"comparator {comparator}: {name} decisions do not follow the test value")
    width = high[4] - low[4]
    if not 0 < width <= MAX_BRACKET_V:
        raise QuantError(f"comparator {comparator}: {name} bracket of {width * 1e3:.3f} mV on the node")
    return (low[4] + high[4]) / 2


# Summing gains

def summing_gains(text):
    """g_u, g_1, g_2 and the node at zero input from the gain deck's four strobes.

    Strobe 0 has every input at zero and strobe 1 + i input i (u, x1, x2) alone; each record
    is period, node, u, x1, x2, all differential at the strobe. A gain is the node's change
    from strobe 0 over the input's."""
    rows = records(text, "strobe", 5)
    if [int(row[0]) for row in rows] != list(range(4)):
        raise QuantError(f"strobes {[int(row[0]) for row in rows]}, not 0 to 3")
    zero = rows[0]
    if any(abs(value) > OFF_V for value in zero[2:]):
        raise QuantError(f"an input was on at strobe 0: {zero[2:]}")
    gains = []
    for index, name in enumerate(GAIN_NAMES):
        row = rows[1 + index]
        if row[2 + index] < APPLIED_V:
            raise QuantError(f"{name}: the input was not applied ({row[2 + index]} V)")
        others = [row[2 + other] for other in range(3) if other != index]
        if any(abs(value) > OFF_V for value in others):
            raise QuantError(f"{name}: another input was on: {others}")
        gain = (row[1] - zero[1]) / (row[2 + index] - zero[2 + index])
        if not 0 < gain < 1:
            raise QuantError(f"{name} = {gain}: not a passive summing gain")
        gains.append(gain)
    return dict(zip(GAIN_NAMES, gains)), zero[1]


# Bench

def trip_run(header, netlist, folder, mode, dcm=0.0):
    """Taps, trip points and offsets from one run of the trip deck with the drive's common
    mode moved by dcm volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    params = f"period={MODES[mode]:.9g} dcm={dcm:.9g}"
    return trip_points(deck.run_deck(folder, deck.write_deck(folder, TRIP_DECK, header, netlist, params)))


# attenuation from the drive to the summing node, as tb/model_quant_trip.sp sets it
ATTENUATION = 0.905


def common_mode_moves(header, netlist, folder, mode, shift):
    """Trip points at the drive's common mode 0, +shift and -shift, and each one's move."""
    if mode not in MODES:
        raise QuantError(f"mode {mode}: not one of {sorted(MODES)}")
    if not 0 < shift < 0.1:
        raise QuantError(f"a common-mode shift of {shift} V: give 0 to 0.1 V")
    trips = {}
    for name, dcm in (("zero", 0.0), ("plus", shift), ("minus", -shift)):
        say(f"blocks_quant {mode}: trip points with the drive's common mode moved {1e3 * dcm:+.1f} mV")
        trips[name] = trip_run(header, netlist, Path(folder) / f"cm_{name}", mode, dcm)[1]
    node = ATTENUATION * shift
    figures = {}
    for name in ("plus", "minus"):
        moves = [after - before for after, before in zip(trips[name], trips["zero"])]
        figures[f"move_{name}_mv"] = [1e3 * move for move in moves]
        figures[f"ratio_{name}"] = [move / node for move in moves]
    worst = max(abs(ratio) for name in ("plus", "minus") for ratio in figures[f"ratio_{name}"])
    return {"trip_v": trips["zero"], **figures, "worst_ratio": worst}


def simulate(header, netlist, folder, mode):
    """Simulate the two decks at the header's corner and draw; figures in volts."""
    if mode not in MODES:
        raise QuantError(f"mode {mode}: not one of {sorted(MODES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    period = MODES[mode]

    say(f"blocks_quant {mode}: trip points of the seven comparators at {period * 1e9:g} ns")
    text = deck.run_deck(folder, deck.write_deck(folder, TRIP_DECK, header, netlist, f"period={period:.9g} dcm=0"))
    taps, trips, offsets = trip_points(text)
    periods = 1 + max(int(row[0]) for row in strobes(text))
    say(f"blocks_quant {mode}: {periods} strobes, offsets {' '.join(f'{1e3 * value:+.3f}' for value in offsets)} mV")

    say(f"blocks_quant {mode}: summing gains")
    gain_deck = deck.write_deck(folder, GAIN_DECK, header, netlist, f"period={period:.9g}",
                                [ROOT / "ip" / "phasmid_quant.spice"])
    gains, zero = summing_gains(deck.run_deck(folder, gain_deck))
    say(f"blocks_quant {mode}: summing node at zero input {1e6 * zero:+.1f} uV")
    return {"tap_v": taps, "trip_v": trips, "offset_v": offsets, **gains}


def figure_lines(figures):
    """`name = value` lines, arrays as name_0 ... name_6."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, list):
            lines += [f"{name}_{index} = {item:.7g}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} = {value:.7g}")
    return lines


def say(message):
    print(message, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cm-shift", type=float, metavar="V",
                        help="run the trip deck with the drive's common mode at 0, +V and -V")
    options = parser.parse_args()
    if not (options.header and options.netlist and options.folder):
        parser.error("give --header, --netlist and --folder, or run it as a signoff command bench")
    try:
        if options.cm_shift is not None:
            figures = common_mode_moves(options.header, options.netlist, options.folder, options.mode,
                                        options.cm_shift)
        else:
            figures = simulate(options.header, options.netlist, options.folder, options.mode)
    except (QuantError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for line in figure_lines(figures):
        say(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
