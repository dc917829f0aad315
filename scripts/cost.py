"""CPU cost of each bench of the last sign-off run, from its run folders.

Every simulation is one ngspice thread, so a run's seconds from its command file to its last log
line are its CPU seconds while the machine is not oversubscribed (signoff runs one job a core)."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the run's first command file (deck or command bench) to its newest log."""
    starts = [path for path in folder.glob("*.log.cmd") if path.is_file()]
    logs = [path for path in folder.glob("*.log") if path.is_file()]
    if not starts or not logs:
        raise ValueError(f"{folder}: no command file or log")
    return max(path.stat().st_mtime for path in logs) - min(path.stat().st_mtime for path in starts)


def bench_costs(build):
    """{(configuration, bench): [seconds of each run]} for every run folder under build/signoff."""
    costs = defaultdict(list)
    folders = {command.parent for command in Path(build).glob("signoff/*/**/*.log.cmd")}
    for folder in sorted(folders):
        parts = folder.relative_to(Path(build) / "signoff").parts
        if "spec" not in parts:
            continue
        configuration = parts[0]
        bench = parts[parts.index("spec") + 1]
        costs[(configuration, bench)].append(run_seconds(folder))
    return costs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="the build folder of the run")
    options = parser.parse_args()
    costs = bench_costs(options.build)
    if not costs:
        sys.exit(f"cost: no run folders under {options.build}/signoff")
    total = 0.0
    print(f"{'configuration':28} {'bench':18} {'runs':>5} {'CPU min':>9} {'longest min':>12}")
    for (configuration, bench), seconds in sorted(costs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        print(f"{configuration:28} {bench:18} {len(seconds):5d} {sum(seconds) / 60:9.1f} {max(seconds) / 60:12.1f}")
    print(f"{'total':28} {'':18} {sum(len(s) for s in costs.values()):5d} {total / 60:9.1f}")


if __name__ == "__main__":
    main()
