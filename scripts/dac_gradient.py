"""Running error of the first integrator's DAC under a linear process gradient, from the unit
centres that layout/phasmid_int1.py draws (or from a placement file: 'pitch P' and 'NET X Y'
lines in um).

A gradient gamma per pitch along x (or y) makes each unit gamma * (its coordinate - the mean
coordinate) / pitch too large; the mean is a gain error that the loop scales out. Code m switches
elements 0..m-1, element k being DBPk with DBNk, so the DAC's error at code m is the running sum of
the element errors (the mean of DBPk's and DBNk's). Its largest magnitude over the codes is the
peak, in units of gamma times one unit. Each side alone is summed the same way, since P and N
are mirrored about the vertical axis and an x gradient cancels only in their sum. The peak of a
direction is the largest of the three."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 2.0
NETS = [f"DB{side}{k}" for side in "PN" for k in range(7)]
GROUPS = {"Cs1": "BS", "Ci1": "FB"}


class BadPlacement(Exception):
    pass


def read(path):
    """Pitch and {net: (x, y)} from a placement file"""
    path = Path(path)
    if not path.is_file():
        raise BadPlacement(f"{path} is missing")
    pitch, centres = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            numbers = [float(w) for w in words[1:]]
        except ValueError:
            raise BadPlacement(f"{path}:{number}: unreadable number in {line.strip()!r}")
        if not all(math.isfinite(v) for v in numbers):
            raise BadPlacement(f"{path}:{number}: a coordinate is not finite")
        if words[0].lower() == "pitch" and len(numbers) == 1:
            pitch = numbers[0]
        elif len(numbers) == 2:
            if words[0].upper() in centres:
                raise BadPlacement(f"{path}:{number}: {words[0]} placed twice")
            centres[words[0].upper()] = tuple(numbers)
        else:
            raise BadPlacement(f"{path}:{number}: expected 'NET X Y' or 'pitch P'")
    if pitch is None or pitch <= 0:
        raise BadPlacement(f"{path}: no positive pitch")
    return pitch, centres


def from_layout():
    """Pitch, DAC unit centres and every unit's centre as drawn by the layout script"""
    sys.path.insert(0, str(ROOT / "layout"))
    import phasmid_int1 as layout
    layout.build()
    centres = {}
    for net in NETS:
        drawn = layout.UNIT_CENTRES.get(net, [])
        if len(drawn) != 1:
            raise BadPlacement(f"the layout draws {len(drawn)} units of {net}")
        centres[net] = drawn[0]
    return layout.PITCH, centres, layout.UNIT_CENTRES, layout.ARRAY_CENTRE


def running_peak(errors):
    """Largest magnitude of the running sum of errors, after removing their mean"""
    mean = sum(errors) / len(errors)
    total, peak = 0.0, 0.0
    for e in errors:
        total += e - mean
        peak = max(peak, abs(total))
    return peak


def peaks(pitch, centres):
    """{direction: {"element", "side_p", "side_n", "peak"}} in gamma times one unit"""
    unknown = sorted(set(centres) - set(NETS))
    missing = [net for net in NETS if net not in centres]
    if unknown or missing:
        raise BadPlacement("units " + " ".join([f"missing: {n}" for n in missing] + [f"unknown: {n}" for n in unknown]))
    result = {}
    for axis, name in ((0, "x"), (1, "y")):
        unit = {net: centres[net][axis] / pitch for net in NETS}
        figures = {"element": running_peak([(unit[f"DBP{k}"] + unit[f"DBN{k}"]) / 2 for k in range(7)]),
                   "side_p": running_peak([unit[f"DBP{k}"] for k in range(7)]),
                   "side_n": running_peak([unit[f"DBN{k}"] for k in range(7)])}
        figures["peak"] = max(figures.values())
        result[name] = figures
    return result


def centroids(pitch, units, centre):
    """Each group's centroid on each side, in pitches from the array's centre"""
    rows = {}
    groups = dict(GROUPS, DAC="DB")
    for group, prefix in groups.items():
        for side in "PN":
            points = [p for net, ps in units.items() if net.startswith(prefix + side) for p in ps]
            if len(points) != 7:
                raise BadPlacement(f"{len(points)} units of {group} {side}")
            rows[f"{group}_{side}"] = tuple((sum(p[a] for p in points) / 7 - centre[a]) / pitch for a in (0, 1))
    return rows


def main(argv):
    try:
        if len(argv) > 1:
            pitch, centres = read(argv[1])
            groups = None
        else:
            pitch, centres, units, centre = from_layout()
            groups = centroids(pitch, units, centre)
        result = peaks(pitch, centres)
    except BadPlacement as error:
        print(f"dac_gradient: {error}")
        return 2
    if groups:
        for name, (x, y) in groups.items():
            print(f"centroid_{name}: x {x:+.4f}, y {y:+.4f} pitch from the array's centre")
    print("dac_gradient: running DAC error under a linear gradient, in gradient steps per pitch times one unit")
    for name, figures in result.items():
        for part in ("element", "side_p", "side_n"):
            print(f"gradient_peak_{name}_{part} = {figures[part]:.4f}")
        print(f"gradient_peak_{name} = {figures['peak']:.4f}")
    failed = [name for name, figures in result.items() if figures["peak"] > LIMIT + 1e-9]
    for name in failed:
        print(f"dac_gradient: the peak in {name} is {result[name]['peak']:.4f}, over the limit of {LIMIT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
