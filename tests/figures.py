"""Run a measurement script and read the figures it prints as 'name = number'."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, *args):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)],
                         capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, number = line.partition(" = ")
        if number:
            figures[name] = float(number)
    return run.returncode, figures, run.stdout
