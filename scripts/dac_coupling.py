"""DAC route coupling and virtual-ground balance of the extracted first integrator: the spread of
the fourteen DAC units' four-term route errors, the virtual grounds' total capacitances, and the
couplings of the input nets (INP, INN and Cs1's bottom plates BSP, BSN) to the virtual grounds"""

import sys
from pathlib import Path

NETLIST = "build/extracted/phasmid_int1.spice"
SPREAD_LIMIT_FF = 0.05
BALANCE_LIMIT_FF = 1.0
INPUTS = ["inp", "inn", "bsp", "bsn"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BadNetlist(Exception):
    pass


def value(word):
    """A SPICE number in farads: 1.2e-15, 1.2f, 1.2fF"""
    text = word.lower()
    if text.endswith("ff"):
        text = text[:-1]
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1] in SCALE:
        try:
            return float(text[:-1]) * SCALE[text[-1]]
        except ValueError:
            pass
    raise BadNetlist(f"unreadable value {word!r}")


def read(path):
    """Capacitance between each pair of nets and the nets seen; net names are case-blind"""
    path = Path(path)
    if not path.is_file():
        raise BadNetlist(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadNetlist(f"{path} is unreadable: {error}")
    if not any(line.lower().startswith(".subckt") for line in text.splitlines()):
        raise BadNetlist(f"{path} holds no subcircuit")
    pair, nets = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].upper().startswith("X"):
            # a device or subcircuit: its nets up to the first parameter or model name
            nets.update(w.lower() for w in words[1:] if "=" not in w)
            continue
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4 or any("=" not in w for w in words[4:]):
            raise BadNetlist(f"{path}:{number}: a capacitor is two nets and a value")
        a, b = words[1].lower(), words[2].lower()
        farads = value(words[3])
        key = frozenset((a, b))
        pair[key] = pair.get(key, 0.0) + farads
        nets.update((a, b))
    return pair, nets


def figures(pair, nets):
    """Each DAC unit's error from its route, C(DB, own top) + C(DB, own VG) - C(DB, other top)
    - C(DB, other VG) (the charge that its bottom plate's step puts on its own side less the
    other's), the four terms, and the difference of the virtual grounds' total capacitances,
    all in fF"""
    needed = ["topp", "topn", "vgp", "vgn"] + [f"db{s}{k}" for s in "pn" for k in range(7)]
    missing = [net for net in needed if net not in nets]
    if missing:
        raise BadNetlist("nets missing: " + " ".join(missing))
    terms, error = {}, {}
    for side, other in (("p", "n"), ("n", "p")):
        for k in range(7):
            net = f"db{side}{k}"
            if frozenset((net, "top" + side)) not in pair:
                raise BadNetlist(f"no capacitance between {net} and top{side}")
            c = lambda to: pair.get(frozenset((net, to)), 0.0) * 1e15
            terms[net] = {"top_own": c("top" + side), "vg_own": c("vg" + side),
                          "top_other": c("top" + other), "vg_other": c("vg" + other)}
            t = terms[net]
            error[net] = t["top_own"] + t["vg_own"] - t["top_other"] - t["vg_other"]
    total = {net: sum(c for key, c in pair.items() if net in key and len(key) == 2) * 1e15
             for net in ("vgp", "vgn")}
    return error, terms, total["vgp"] - total["vgn"]


def input_coupling(pair, nets):
    """Coupling of each input net to each virtual ground, in fF: {(input, vg): C}"""
    missing = [net for net in INPUTS + ["vgp", "vgn"] if net not in nets]
    if missing:
        raise BadNetlist("nets missing: " + " ".join(missing))
    return {(net, vg): pair.get(frozenset((net, vg)), 0.0) * 1e15
            for net in INPUTS for vg in ("vgp", "vgn")}


def spread(values):
    return max(values.values()) - min(values.values())


def main(argv):
    path = argv[1] if len(argv) > 1 else NETLIST
    try:
        pair, nets = read(path)
        error, terms, balance = figures(pair, nets)
        inputs = input_coupling(pair, nets)
    except BadNetlist as error:
        print(f"dac_coupling: {error}")
        return 2
    for net in sorted(error):
        t = terms[net]
        print(f"{net}_error_ff = {error[net]:.4f}")
        print(f"  {net}: own top {t['top_own']:.4f}, own VG {t['vg_own']:.4f}, "
              f"other top {t['top_other']:.4f}, other VG {t['vg_other']:.4f} fF")
    top_own = {net: t["top_own"] for net, t in terms.items()}
    print(f"dac_topplate_spread_ff = {spread(top_own):.4f}")
    worst_high = max(error, key=error.get)
    worst_low = min(error, key=error.get)
    print(f"dac_error_spread_ff = {spread(error):.4f}")
    print(f"dac_error_highest: {worst_high}, lowest: {worst_low}")
    print(f"vg_difference_ff = {balance:.4f}")
    for net in INPUTS:
        print(f"  {net}: VGP {inputs[(net, 'vgp')]:.4f}, VGN {inputs[(net, 'vgn')]:.4f} fF")
    print(f"vg_input_own_ff = {inputs[('bsp', 'vgp')] + inputs[('bsn', 'vgn')]:.4f}")
    print(f"vg_input_cross_ff = {inputs[('bsn', 'vgp')] + inputs[('bsp', 'vgn')]:.4f}")
    largest = max(inputs, key=inputs.get)
    print(f"vg_input_largest_ff = {inputs[largest]:.4f}")
    print(f"vg_input_largest: {largest[0]} to {largest[1]}")
    failed = False
    if spread(error) > SPREAD_LIMIT_FF:
        print(f"dac_coupling: four-term error spread {spread(error):.4f} fF over the limit of {SPREAD_LIMIT_FF} fF")
        failed = True
    if abs(balance) > BALANCE_LIMIT_FF:
        print(f"dac_coupling: VGP and VGN differ by {balance:.4f} fF, over {BALANCE_LIMIT_FF} fF")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
