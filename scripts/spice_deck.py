"""Decks of tb/ for the command benches: written with the corner's header and cells, run in batch."""

import math
import subprocess
from pathlib import Path

import phasmid_meas as meas

ROOT = Path(__file__).resolve().parents[1]


class DeckError(meas.RecordError):
    """A deck that failed, or a record that is missing, garbled or out of sense."""


def write_deck(folder, deck, header, netlist, params="", includes=()):
    """Copy a deck of tb/ into the folder with the header, the cells, more includes and its
    parameters after the title line."""
    source = ROOT / "tb" / deck
    for path in (source, Path(header), Path(netlist), *map(Path, includes)):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    lines = source.read_text().splitlines()
    top = [lines[0]] + [f".include {Path(path).resolve()}" for path in (header, netlist, *includes)]
    if params:
        top.append(f".param {params}")
    target = Path(folder) / deck
    target.write_text("\n".join(top + lines[1:]) + "\n")
    return target


def log_trouble(text):
    """Lines of an ngspice log that show an error, an aborted analysis, a failed measure or a
    missing vector.

    A transient that a `stop when` condition pauses can report "too many iterations without
    convergence" for the time point it was trying when it stopped, then "simulation
    interrupted"; resumed, it takes that point again. Only that pair is left out."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    trouble = []
    for index, line in enumerate(lines):
        low = line.lower()
        paused = index + 1 < len(lines) and "simulation interrupted" in lines[index + 1].lower()
        if (low.startswith(("error", "fatal")) or "aborted" in low or "timestep too small" in low
                or "checkvalid" in low or low.endswith("failed!")
                or ("without convergence" in low and not paused)):
            trouble.append(line)
    return trouble


def run_deck(folder, deck):
    """Run one deck in batch mode; its log goes beside it. Returns the standard output."""
    deck = Path(deck).name
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(text)
    trouble = log_trouble(text)
    if done.returncode or trouble:
        raise DeckError(f"{deck}: ngspice failed ({done.returncode}): {trouble[:3]}")
    return done.stdout


def figure(text, name):
    """The value of a `name = value` line that the deck printed once."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise DeckError(f"'{name}' printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError as error:
        raise DeckError(f"{name}: {error}") from error
    if not math.isfinite(value):
        raise DeckError(f"{name} = {value}")
    return value
