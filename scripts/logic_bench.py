"""Output logic in Icarus: the self-checking bench around the model, and the reset test."""

import re
import subprocess
import sys
from pathlib import Path

import phasmid_meas as meas

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/phasmid_out.sv", "model/phasmid_mod.sv")
# bench: its file and the RESULT lines that it must print
BENCHES = {
    "phasmid_out_tb": ("tb/phasmid_out_tb.sv", ("failures", "cycles")),
    "phasmid_out_reset_tb": ("tb/phasmid_out_reset_tb.sv", ("unknown_outputs", "failures", "cycles")),
}
RESULT = re.compile(r"RESULT ([a-z_]+) (\d+)")


class BenchError(RuntimeError):
    """A bench that did not compile, did not run to its end, or printed a garbled result."""


def parse_results(text, names):
    """The counts of a bench's "RESULT name N" lines; each name once, and no other RESULT line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled result line: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise BenchError(f"unexpected result {name!r}")
        if name in found:
            raise BenchError(f"result {name!r} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    if found.get("cycles") == 0:
        raise BenchError("no cycle was checked")
    return found


def figures(main, reset):
    """Failures of both benches, and the reset test's unknown outputs."""
    return {"failures": main["failures"] + reset["failures"], "unknown_outputs": reset["unknown_outputs"]}


def run_bench(name, folder):
    """Compile and run one bench with Icarus; its RESULT counts."""
    bench, names = BENCHES[name]
    binary = folder / f"{name}.vvp"
    print(f"{name}: compiling", flush=True)
    sources = [str(ROOT / path) for path in (*SOURCES, bench)]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(built.stdout + built.stderr)
    if built.returncode:
        raise BenchError(f"{name}: iverilog failed ({built.returncode}): {(built.stdout + built.stderr).strip()[:500]}")

    print(f"{name}: running", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    # Relay the bench's progress; it prints no equals sign, so no line reads as a figure
    for line in text.splitlines():
        if line.startswith(("section", "FAIL", "UNKNOWN", "before reset", "after reset")) and "=" not in line:
            print(f"  {line}", flush=True)
    trouble = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal", "vvp error"))]
    if done.returncode or trouble:
        raise BenchError(f"{name}: vvp failed ({done.returncode}): {trouble[:3]}")
    counts = parse_results(text, names)
    print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in counts.items()), flush=True)
    return counts


def main():
    folder = meas.run_folder("logic_bench.py")
    if folder is None:
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    try:
        main_counts = run_bench("phasmid_out_tb", folder)
        reset_counts = run_bench("phasmid_out_reset_tb", folder)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    for key, value in figures(main_counts, reset_counts).items():
        print(f"{key} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
