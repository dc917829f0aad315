"""Run a plain deck at one of the lock's corners, outside signoff."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# process, res/cap, vdd, temp: as in signoff/phasmid.limits.toml
CORNERS = {
    "tt": ("tt", "typ", 1.8, 27),
    "ss_hot": ("ss", "high", 1.62, 125),
    "ss_cold": ("ss", "high", 1.62, -40),
    "ff_cold": ("ff", "low", 1.98, -40),
}
OPTIONS = "reltol=1e-3 method=gear"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def section(path, name):
    """The cards of one section of the kit's library, with the sections it calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Models, temperature and parameters of a corner, with the passive corner swapped in."""
    process, passive, vdd, temp = CORNERS[corner]
    text = "\n".join(section(KIT / "sky130.lib.spice", process))
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    lines = [text, f".option seed=1 {OPTIONS}", f".temp {temp}", f".param vdd={vdd}",
             ".param vrefp=1.3", ".param vrefn=0.3"]
    return "\n".join(lines) + "\n"


def kit_inverter():
    """The kit's inv_1, the only standard cell that the benches load outputs with."""
    text = CELLS.read_text()
    return re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text, re.S | re.M)[0] + "\n"


def run(deck, corner, cells=(), folder=None):
    """Run deck at corner with the cell files included; returns ngspice's output."""
    folder = Path(folder or tempfile.mkdtemp(prefix="corner_run_"))
    folder.mkdir(parents=True, exist_ok=True)
    init = INIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    text = Path(deck).read_text() if Path(deck).exists() else deck
    title, _, body = text.partition("\n")
    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    full = f"{title} at {corner}\n{header(corner)}{kit_inverter()}{includes}{body}"
    (folder / "run.sp").write_text(full)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|simulation\(s\) aborted|Timestep too small", done.stdout):
        raise RuntimeError(f"ngspice failed on {deck} at {corner}; see {folder / 'run.log'}")
    return done.stdout


def main():
    if len(sys.argv) < 3 or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: python3 sizing/corner_run.py DECK {{{'|'.join(CORNERS)}}} [CELL.spice ...]")
    deck, corner, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    folder = ROOT / "build" / "corner_run" / Path(deck).stem / corner
    print(f"running {deck} at {corner} in {folder}", file=sys.stderr)
    output = run(ROOT / deck, corner, [ROOT / cell for cell in cells], folder)
    for line in output.split("\n"):
        if re.match(r"\s*\w+\s*=\s*\S+\s*$", line):
            print(line.strip())


if __name__ == "__main__":
    main()
