"""Crossings: each block's shortest bench at the corners of tb/crossings.toml, once, outside CI.

    python3 scripts/crossings.py run [BENCH ...]   simulate (all benches by default)
    python3 scripts/crossings.py table             write doc/crossings.md from the stored runs

Each bench runs at every crossing in one `signoff sim` call on two cores, into
build/crossings/BENCH/, whose printed output is kept as build/crossings/BENCH.txt. The table
judges each figure that has a row in signoff/phasmid.toml or its limits against that row's
limit; figures without a row are printed with the plan's budget where it has one.
"""

import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = Path("tb/crossings.toml")
RESULTS = Path("build/crossings")
TABLE = Path("doc/crossings.md")

# bench, samples, figures for the table (the first ones are judged)
BENCHES = [
    ("ota_fast", 0, ["gain_db", "pm_dm_deg", "pm_cm_deg", "tail_margin_v"]),
    ("ota_slow", 0, ["gain_db", "pm_dm_deg", "pm_cm_deg", "tail_margin_v"]),
    ("settle_fast", 0, ["settle_ns"]),
    ("settle_slow", 0, ["settle_ns"]),
    ("sampler", 0, ["thd_dbc"]),
    ("comp_offset", 20, ["offset_mv"]),
    ("comp_check", 0, ["undecided", "wrong", "edges_between", "decision_ns", "ph2_margin_10uv_ns",
                       "kick_sum_mv", "kick_tap_mv"]),
    ("dac_units", 0, ["dac_sigma_pct", "cs_p_pct", "cs_n_pct", "dac_unit_ff"]),
]

# budgets of the plan (architecture.md, section 4) for figures without a row
PLAN = {
    "dac_units.dac_sigma_pct": ("max", 0.05, "plan: sigma 0.05 % a unit with mismatch; here none"),
}

# tests of the design review, judged here: name, formula of the bench's figures, least value
REVIEW = {
    "tail_margin_v": (lambda f: f["tail_vsd"] - f["tail_vdsat"], 0.05,
                      "review DR4: tail VSD - VDSAT >= 0.05 V"),
}


def crossings():
    with CONFIG.open("rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


def rows():
    """Rows by figure, from the configuration and the files it includes."""
    found = {}
    path = CONFIG
    while path:
        with path.open("rb") as f:
            config = tomllib.load(f)
        for spec in config.get("spec", []):
            found.setdefault(spec["figure"], []).append(spec)
        path = Path(config["include"]) if "include" in config else None
    return found


def benches_in_config():
    names = set()
    path = CONFIG
    while path:
        with path.open("rb") as f:
            config = tomllib.load(f)
        names.update(b["name"] for b in config.get("bench", []))
        path = Path(config["include"]) if "include" in config else None
    return names


def run(selected):
    known = benches_in_config()
    corners = ",".join(crossings())
    RESULTS.mkdir(parents=True, exist_ok=True)
    for bench, samples, _ in BENCHES:
        if selected and bench not in selected:
            continue
        if bench not in known:
            print(f"{bench}: not in the configuration, left out")
            continue
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corners, "-j", "2",
                   "--out", str(RESULTS / bench)]
        if samples:
            command += ["--samples", str(samples)]
        start = time.time()
        done = subprocess.run(command, capture_output=True, text=True)
        text = done.stdout + done.stderr
        stamp = time.strftime("%Y-%m-%d %H:%M", time.gmtime(start))
        (RESULTS / f"{bench}.txt").write_text(f"# {stamp} UTC, {time.time() - start:.0f} s\n{text}")
        print(text, end="")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, bench):
    """Figures a corner, from the lines 'BENCH CORNER: a=1, b=2' (or a range with samples)."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"{bench} (\S+?)( mismatch)?: (.*)$", line)
        if not m:
            continue
        corner, values = m.group(1), m.group(3)
        entry = found.setdefault(corner, {})
        if values.startswith("ngspice") or "see " in values and "=" not in values.split(",")[0]:
            entry["error"] = values
            continue
        for item in re.finditer(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?", values):
            name, low, high, sigma = item.groups()
            entry[name] = (float(low), float(high) if high else None, float(sigma) if sigma else None)
    return found


def judge(value, spec):
    ok = True
    if "min" in spec and value < spec["min"]:
        ok = False
    if "max" in spec and value > spec["max"]:
        ok = False
    return ok


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def table():
    by_figure = rows()
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench at corners that cross the specification's four: slow and cold",
        "with nominal passives, fast and hot at low supply, and passives against transistors (slow",
        "devices with low res and cap, fast devices with high res and cap, each at -40 and 125 C),",
        "all at 1.62 V, from `tb/crossings.toml` by `python3 scripts/crossings.py run`.",
        "They are run once, outside CI; phasmid_int1 is its extracted layout, the other blocks their",
        "schematics. A verdict is against the row of `signoff/phasmid.toml` or its limits that holds",
        "the figure, at the crossing; figures with no row are given for reference.",
        "",
        "| corner | process | res, cap | temp | VDD |",
        "|---|---|---|---|---|",
    ]
    with CONFIG.open("rb") as f:
        for c in tomllib.load(f)["corner"]:
            rc = f"{c['res']}, {c['cap']}" if "res" in c else "nominal"
            lines.append(f"| {c['name']} | {c['process']} | {rc} | {c['temp']} C | {c['vdd']} V |")
    lines += ["", "| bench | crossing | figure | value | limit | verdict |", "|---|---|---|---|---|---|"]
    missed = []
    for bench, samples, names in BENCHES:
        path = RESULTS / f"{bench}.txt"
        if not path.exists():
            lines.append(f"| {bench} | all | | not run | | |")
            continue
        text = path.read_text().replace(f"{Path.cwd()}/", "")
        stamp = text.splitlines()[0].lstrip("# ")
        found = figures(text, bench)
        for corner in crossings():
            entry = found.get(corner)
            if entry is None:
                lines.append(f"| {bench} | {corner} | | no output ({stamp}) | | failed |")
                missed.append(f"{bench} at {corner}: no output")
                continue
            if "error" in entry:
                lines.append(f"| {bench} | {corner} | | {entry['error'][:80]} | | failed |")
                missed.append(f"{bench} at {corner}: the run failed")
                continue
            for name in names:
                if name in REVIEW:
                    formula, least, words = REVIEW[name]
                    try:
                        value = formula({k: v[0] for k, v in entry.items()})
                    except KeyError:
                        continue
                    verdict = "met" if value >= least else "missed"
                    if value < least:
                        missed.append(f"{bench} at {corner}: {name} {value:.3g} against {words}")
                    lines.append(f"| {bench} | {corner} | {name} | {value:.3g} | {words} | {verdict} |")
                    continue
                if name not in entry:
                    continue
                low, high, sigma = entry[name]
                key = f"{bench}.{name}"
                specs = by_figure.get(key, [])
                spec = next((s for s in specs if not s.get("stretch")), None)
                if spec and spec.get("statistic") == "sigma":
                    value, shown = sigma, f"sigma {sigma:g} ({samples} draws)"
                elif high is not None:
                    worst = low if "min" in (spec or {}) else high
                    value, shown = worst, f"{low:g} .. {high:g}"
                else:
                    value, shown = low, f"{low:g}"
                if spec:
                    ok = value is not None and judge(value, spec)
                    verdict = "met" if ok else "missed"
                    if not ok:
                        missed.append(f"{bench} at {corner}: {name} {shown} against {limit_text(spec)}")
                    lines.append(f"| {bench} | {corner} | {name} | {shown} | {limit_text(spec)} | {verdict} |")
                elif key in PLAN:
                    kind, bound, words = PLAN[key]
                    lines.append(f"| {bench} | {corner} | {name} | {shown} | {words} | (no row) |")
                else:
                    lines.append(f"| {bench} | {corner} | {name} | {shown} | | (no row) |")
    lines += ["", "## Runs", "", "| bench | started, wall time |", "|---|---|"]
    for bench, _, _ in BENCHES:
        path = RESULTS / f"{bench}.txt"
        if path.exists():
            lines.append(f"| {bench} | {path.read_text().splitlines()[0].lstrip('# ')} |")
    lines += ["", "## Missed or failed", ""]
    lines += [f"- {m}" for m in missed] or ["- none"]
    lines.append("")
    TABLE.write_text("\n".join(lines))
    print(f"{TABLE}: {len(missed)} missed or failed")


def main(argv):
    if not argv or argv[0] not in ("run", "table"):
        print(__doc__)
        return 2
    if argv[0] == "run":
        run(set(argv[1:]))
    table()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
