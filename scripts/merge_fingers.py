"""Extracted netlist with the parallel fingers of each transistor merged into one instance.

Magic extracts every finger of a multi-finger transistor as a device of its own: the drawn
first integrator comes out with 412 transistors for the 163 instances of its schematic, and
the OTA alone with 228. Fingers that share drain, gate, source and bulk nets (drain and source
in either order), model, W and L are one device k times over, so this writes them as one
instance with m = k and the mean of their junction areas and perimeters; the kit's mult
parameter is set to k as well, so that a mismatch draw gives the k fingers' mean, as the drawn
device has. The junction charge and current are linear in the areas and perimeters, so the
merged netlist simulates as the unmerged one does, at a fraction of the device evaluations.
Every capacitor and every other element is copied unchanged.

    python3 scripts/merge_fingers.py build/extracted/phasmid_int1.spice build/extracted/phasmid_int1_merged.spice
"""

import re
import sys
from collections import OrderedDict

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)


def parameters(text):
    values = OrderedDict()
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
        values[key.lower()] = value
    return values


def number(text):
    return float(text.rstrip("u"))


def merge(lines):
    """Merged netlist lines, and the numbers of transistors before and after."""
    groups = OrderedDict()
    order = []
    for line in lines:
        match = FET.match(line)
        if not match:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        unknown = set(values) - {"ad", "as", "pd", "ps", "w", "l"}
        if unknown:
            raise SystemExit(f"merge_fingers: {name} has parameters {sorted(unknown)} that it cannot merge")
        first, second = sorted((drain, source))
        swapped = first != drain
        key = (model, gate, bulk, first, second, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "fingers": []}
            order.append(("fet", key))
        area_d, area_s = number(values["ad"]), number(values["as"])
        perim_d, perim_s = number(values["pd"]), number(values["ps"])
        if swapped:
            area_d, area_s, perim_d, perim_s = area_s, area_d, perim_s, perim_d
        groups[key]["fingers"].append((area_d, area_s, perim_d, perim_s))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, gate, bulk, first, second, width, length = item
        fingers = groups[item]["fingers"]
        count = len(fingers)
        mean = [sum(f[k] for f in fingers) / count for k in range(4)]
        text = (f"{groups[item]['name']} {first} {gate} {second} {bulk} {model} "
                f"ad={mean[0]:.6g} pd={mean[2]:.6g} as={mean[1]:.6g} ps={mean[3]:.6g} w={width} l={length}")
        if count > 1:
            text += f" m={count} mult={count}"
        out.append(text)
    return out, sum(len(g["fingers"]) for g in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(FET.match(line) for line in lines):
        raise SystemExit(f"merge_fingers: no transistor in {source}")
    merged, before, after = merge(lines)
    header = [f"* written by scripts/merge_fingers.py from {source}: {before} transistors merged into {after}"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(f"merge_fingers: {before} transistors into {after}")


if __name__ == "__main__":
    main()
