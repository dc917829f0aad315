"""Tests of scripts/cost.py."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cost  # noqa: E402


def make_run(build, configuration, bench, corner, seconds, command="run"):
    """A run folder whose log was last written `seconds` after its command file."""
    folder = Path(build) / "signoff" / configuration / "spec" / bench / corner
    folder.mkdir(parents=True)
    start = folder / f"{command}.log.cmd"
    log = folder / f"{command}.log"
    start.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path, "phasmid", "dc_fast", "tt", 600, command="command")
    make_run(tmp_path, "phasmid", "dc_fast", "ff_cold", 1200, command="command")
    make_run(tmp_path, "phasmid", "ota_fast", "tt", 6)
    costs = cost.bench_costs(tmp_path)
    print(costs)
    assert sorted(costs[("phasmid", "dc_fast")]) == [600, 1200]
    assert costs[("phasmid", "ota_fast")] == [6]


def test_post_log_counts_to_the_end(tmp_path):
    folder = make_run(tmp_path, "phasmid", "sine_fast", "tt", 100)
    post = folder / "post.log"
    post.write_text("sndr_db = 80\n")
    os.utime(post, (1130.0, 1130.0))
    assert cost.bench_costs(tmp_path)[("phasmid", "sine_fast")] == [130]


def test_report_prints_minutes(tmp_path):
    make_run(tmp_path, "phasmid", "dc_fast", "tt", 600, command="command")
    make_run(tmp_path, "phasmid", "sine_fast", "tt", 1800)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cost.py"), "--build", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[1].split()[1] == "sine_fast" and float(lines[1].split()[3]) == 30.0
    assert float(lines[-1].split()[2]) == 40.0


def test_no_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cost.py"), "--build", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_folder_without_log_fails(tmp_path):
    folder = tmp_path / "signoff" / "phasmid" / "spec" / "sampler" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    try:
        cost.bench_costs(tmp_path)
    except ValueError as error:
        assert "no command file or log" in str(error)
    else:
        raise AssertionError("a run folder without a log was counted")
