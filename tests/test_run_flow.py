"""Flow report reader tests"""

import importlib.util
import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("run_flow", os.path.join(ROOT, "scripts", "run_flow.py"))
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

WHERE = os.path.join("sky130hd", "code_logic", "base")
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {"finish__timing__setup__ws": 12.5, "finish__timing__hold__ws": 0.25,
         "finish__design__instance__count__stdcell": 1500,
         "finish__design__instance__count__class:tap_cell": 400,
         "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
         "finish__timing__drv__max_fanout": 0}


def corner_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup} s\nslow hold {slow_hold} s\n"
            f"fast setup {fast_setup} s\nfast hold {fast_hold} s\n")


def write_run(folder, slack_text, route=ROUTE, final=FINAL):
    reports = folder / "reports" / WHERE
    logs = folder / "logs" / WHERE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack_text is not None:
        (reports / "6_corner_slack.rpt").write_text(slack_text)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))


def run_main(monkeypatch, folder, *arguments):
    monkeypatch.setattr(run_flow, "WORK", str(folder))
    monkeypatch.setattr(sys, "argv", ["run_flow.py", *arguments])
    return run_flow.main()


# Known answer in seconds
def test_slack_in_ns():
    setup, hold, corners = run_flow.parse_corner_slack(corner_report(3.3e-8, 3.7e-8, 9e-10, 2e-10))
    assert setup == pytest.approx(33.0)
    assert hold == pytest.approx(0.2)
    assert dict(corners["setup"]) == pytest.approx({"slow": 33.0, "fast": 37.0})


# Worst of unequal corners in both orders
@pytest.mark.parametrize("slow, fast, worst", [(1e-9, 2e-9, 1.0), (2e-9, 1e-9, 1.0),
                                               (-3e-10, 4e-10, -0.3), (4e-10, -3e-10, -0.3)])
def test_worst_corner(slow, fast, worst):
    setup, hold, _ = run_flow.parse_corner_slack(corner_report(slow, fast, slow, fast))
    assert setup == pytest.approx(worst)
    assert hold == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1e-9 s\nfast setup 1e-9 s\n",
    "slow setup 1e-9 s\nslow hold 1e-9 s\nfast setup 1e-9 s\n",
    "slow setup 1e-9\nslow hold 1e-9\n",
    "slow setup 1 ns\nslow hold 1 ns\n",
    "slow setup abc s\nslow hold 1e-9 s\n",
    "slow setup nan s\nslow hold 1e-9 s\n",
    "slow setup 1e-9 s\nslow hold 1e-9 s\nWarning: no paths\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_corner_slack(text)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", json.dumps({"other": 1}),
                                  json.dumps({"count": 1.5}), json.dumps({"count": "3"}),
                                  json.dumps({"count": True})])
def test_garbled_metric_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_metric(text, "count")


def test_metric():
    assert run_flow.parse_metric(json.dumps({"count": 7}), "count") == 7
    assert run_flow.parse_metric(json.dumps({"ws": 0.25}), "ws", float) == 0.25


def test_slack_disagreement_fails():
    run_flow.check_agreement("setup", 12.5004, 12.5)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_agreement("setup", 25.0, 12.5)


def test_reports_read(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, corner_report(1.25e-8, 2e-8, 2.5e-10, 5e-10),
              route={"detailedroute__route__drc_errors": 3,
                     "detailedroute__antenna__violating__nets": 2})
    assert run_main(monkeypatch, tmp_path, "--reports-only") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.500" in lines
    assert "hold_slack_ns = 0.250" in lines
    assert "drc_violations = 3" in lines
    assert "antenna_violations = 2" in lines


@pytest.mark.parametrize("missing", ["slack", "route", "final"])
def test_missing_report_fails(monkeypatch, capsys, tmp_path, missing):
    write_run(tmp_path, None if missing == "slack" else corner_report(1.25e-8, 2e-8, 2.5e-10, 5e-10),
              route=None if missing == "route" else ROUTE,
              final=None if missing == "final" else FINAL)
    assert run_main(monkeypatch, tmp_path, "--reports-only") == 1
    output = capsys.readouterr().out
    assert "Error: missing report" in output
    assert "setup_slack_ns" not in output


@pytest.mark.parametrize("error, hint", [("GPL-0001", False), ("DRT-0218", True)])
def test_failed_flow_fails(monkeypatch, capsys, tmp_path, error, hint):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t@echo '[ERROR {error}] stopped'\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert run_main(monkeypatch, tmp_path / "work") == 1
    output = capsys.readouterr().out
    assert "Error: the flow failed" in output
    assert ("lacks pin access" in output) == hint
    assert (tmp_path / "work" / "config.mk").exists()


# Stock route limits restated
def test_route_arguments(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow, "WORK", str(tmp_path))
    (tmp_path / "results").mkdir()
    run_flow.write_inputs()
    assert not (tmp_path / "results").exists()
    config = (tmp_path / "config.mk").read_text()
    arguments = re.search(r"^export DETAILED_ROUTE_ARGS = (.*)$", config, re.M).group(1).split()
    assert arguments[arguments.index("-droute_end_iter") + 1] == "64"
    assert arguments[arguments.index("-drc_report_iter_step") + 1] == "5"
    assert "-no_pin_access" in arguments
