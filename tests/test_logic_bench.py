"""Tests of the logic bench's and the flow bench's result reading."""

import json

import pytest

import flow_bench
import logic_bench

MAIN_LOG = """section dc +0.9 V: 1024 cycles, 0 bubbles, longest run at code 0 or 7 5, flag high in 0 cycles
FAIL bubbles, cycle 8: code 100 flag 0, reference code 3 flag 0
RESULT failures 2
RESULT cycles 11627
"""
RESET_LOG = """RESULT unknown_outputs 3
RESULT failures 1
RESULT cycles 261
"""
MAIN = logic_bench.BENCHES["phasmid_out_tb"][1]
RESET = logic_bench.BENCHES["phasmid_out_reset_tb"][1]


def test_results_are_read_and_added():
    main = logic_bench.parse_results(MAIN_LOG, MAIN)
    reset = logic_bench.parse_results(RESET_LOG, RESET)
    assert main == {"failures": 2, "cycles": 11627}
    assert logic_bench.figures(main, reset) == {"failures": 3, "unknown_outputs": 3}


@pytest.mark.parametrize("line", ["RESULT failures 2x", "RESULT failures", "RESULT failures -2",
                                  "RESULT failures 2 3", "RESULT failure 2"])
def test_garbled_result_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(MAIN_LOG.replace("RESULT failures 2", line), MAIN)


def test_missing_result_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(RESET_LOG.replace("RESULT unknown_outputs 3\n", ""), RESET)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results("", MAIN)


def test_result_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(MAIN_LOG + "RESULT failures 0\n", MAIN)


def test_no_cycle_checked_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(MAIN_LOG.replace("cycles 11627", "cycles 0"), MAIN)


def test_bench_that_does_not_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    for path in (*logic_bench.SOURCES, *(bench for bench, _ in logic_bench.BENCHES.values())):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("module broken (;\n")
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    assert "=" not in capsys.readouterr().out


def flow_folder(tmp_path, setup=52.17, hold=0.2527, errors=0, listed=0, derate=True):
    logs = tmp_path / "logs" / flow_bench.DESIGN
    reports = tmp_path / "reports" / flow_bench.DESIGN
    final = tmp_path / "results" / flow_bench.DESIGN
    for folder in (logs, reports, final):
        folder.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "6_report.log").write_text("read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    (reports / "5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" * listed)
    (final / "6_final.sdc").write_text(
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n" if derate else "")
    return tmp_path


def test_flow_figures_are_read(tmp_path):
    figures = flow_bench.results(flow_folder(tmp_path, setup=52.17, hold=-0.25, errors=2, listed=2))
    assert figures == {"setup_slack_ns": 52.17, "hold_slack_ns": -0.25, "route_violations": 2}


@pytest.mark.parametrize("hold", [None, "N/A", float("inf")])
def test_flow_slack_that_is_not_a_number_fails(tmp_path, hold):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.results(flow_folder(tmp_path, hold=hold))


def test_flow_violations_that_disagree_fail(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.results(flow_folder(tmp_path, errors=0, listed=1))


def test_flow_missing_or_garbled_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / flow_bench.DESIGN / "6_report.json").write_text("{\"finish__timing__setup")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.results(folder)
    (folder / "logs" / flow_bench.DESIGN / "6_report.json").unlink()
    with pytest.raises(flow_bench.FlowError):
        flow_bench.results(folder)


def test_flow_without_derate_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.results(flow_folder(tmp_path, derate=False))
