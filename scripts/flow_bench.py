"""Stock OpenROAD flow on sky130hd for the output logic: slack at both corners, route violations."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import phasmid_meas as meas

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd") / "phasmid_out" / "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORES = 2
# What the final report and SDC must hold, or the slack is not what the rows ask for
CORNER_LINES = ("read_liberty -corner slow", "read_liberty -corner fast")
DERATE_LINES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(RuntimeError):
    """A flow that failed, or a report that is missing or garbled."""


def metric(path, key):
    """One finite number from a metrics file of the flow."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error
    except KeyError as error:
        raise FlowError(f"{path}: no {key}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def route_violations(metrics_path, report_path):
    """Violations left by the detailed router: its metric, which its DRC report must agree with."""
    count = metric(metrics_path, "detailedroute__route__drc_errors")
    try:
        text = Path(report_path).read_text()
    except OSError as error:
        raise FlowError(f"{report_path}: {error.strerror}") from error
    listed = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count != int(count) or listed != count:
        raise FlowError(f"{metrics_path} gives {count} violations, {report_path} lists {listed}")
    return int(count)


def require_lines(path, lines):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    missing = [line for line in lines if line not in text]
    if missing:
        raise FlowError(f"{path}: no {missing[0]!r}")


def results(folder):
    """Setup and hold slack (worst over both corners, derated) and route violations."""
    logs, reports, final = folder / "logs" / DESIGN, folder / "reports" / DESIGN, folder / "results" / DESIGN
    require_lines(logs / "6_report.log", CORNER_LINES)
    require_lines(final / "6_final.sdc", DERATE_LINES)
    return {
        "setup_slack_ns": metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": metric(logs / "6_report.json", "finish__timing__hold__ws"),
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(folder):
    """Run the stock flow stage by stage in `folder`, which it writes into."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    # Yosys's abc hangs with TERM unset and a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    with open(folder / "flow.log", "w") as log:
        if (folder / "results" / DESIGN).exists():
            print("flow: removing the previous run's results (make clean_all)", flush=True)
            subprocess.run(make + ["clean_all"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, check=False)
        start_wall, start_cpu = time.monotonic(), cpu_seconds()
        for stage in STAGES:
            wall, cpu = time.monotonic(), cpu_seconds()
            print(f"flow: {stage}", flush=True)
            done = subprocess.run(make + [stage], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                raise FlowError(f"make {stage} failed ({done.returncode}); see {folder / 'flow.log'}")
            print(f"flow: {stage} done, {cpu_seconds() - cpu:.0f} s CPU, {time.monotonic() - wall:.0f} s wall", flush=True)
        print(f"flow: all stages {cpu_seconds() - start_cpu:.0f} s CPU, {time.monotonic() - start_wall:.0f} s wall",
              flush=True)


def main():
    folder = meas.run_folder("flow_bench.py")
    if folder is None:
        return 2
    if (folder == ROOT or ROOT in folder.parents) and ROOT / "build" not in (folder, *folder.parents):
        print(f"flow bench: {folder} is in the checkout; give a folder outside it or under build/", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder)
        figures = results(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
