"""Tests of the flow's figures.

flow_sta.log is the output of flow/flow_sta.tcl, and flow_route.json the route metrics of ORFS,
both from one run of flow/run_flow.sh on the controller. The route file holds each antenna count
twice, as ORFS writes it."""
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402


def sta_text(setup, hold, unrouted=0):
    lines = []
    for corner in ("slow", "fast"):
        lines.append(f"slack {corner} setup {setup[corner]}")
        lines.append(f"slack {corner} hold {hold[corner]}")
    lines += [f"unrouted_nets {unrouted}", "sta done"]
    return "\n".join(lines) + "\n"


def test_known_excerpt():
    slack, unrouted = flow_figures.parse_sta((CASES / "flow_sta.log").read_text())
    drc, antenna = flow_figures.route_counts(json.loads((CASES / "flow_route.json").read_text()))
    setup, hold, violations = flow_figures.summary(slack, drc, antenna, unrouted)
    assert setup == pytest.approx(19.214788526377625, abs=1e-9)
    assert hold == pytest.approx(0.20969010454859496, abs=1e-9)
    assert violations == 0
    assert slack["hold"]["slow"] == pytest.approx(0.5764876517105928, abs=1e-9)


@pytest.mark.parametrize("slow, fast, want", [(-0.3, 0.2, -0.3), (0.2, -0.3, -0.3),
                                              (1.5, 0.7, 0.7), (0.7, 1.5, 0.7)])
def test_worst_setup_either_corner(slow, fast, want):
    slack, _ = flow_figures.parse_sta(sta_text({"slow": slow, "fast": fast},
                                               {"slow": 5.0, "fast": 5.0}))
    assert flow_figures.summary(slack, 0, 0, 0)[0] == want


@pytest.mark.parametrize("slow, fast, want", [(-0.04, 0.3, -0.04), (0.3, -0.04, -0.04),
                                              (0.25, 0.11, 0.11), (0.11, 0.25, 0.11)])
def test_worst_hold_either_corner(slow, fast, want):
    slack, _ = flow_figures.parse_sta(sta_text({"slow": 40.0, "fast": 40.0},
                                               {"slow": slow, "fast": fast}))
    assert flow_figures.summary(slack, 0, 0, 0)[1] == want


def test_violations_add_up():
    metrics = {"detailedroute__route__drc_errors__iter:0": 16,
               "detailedroute__route__drc_errors": 3,
               "detailedroute__antenna__violating__nets": 2}
    drc, antenna = flow_figures.route_counts(metrics)
    assert (drc, antenna) == (3, 2)
    slack, unrouted = flow_figures.parse_sta(sta_text({"slow": 1, "fast": 1},
                                                      {"slow": 1, "fast": 1}, unrouted=4))
    assert flow_figures.summary(slack, drc, antenna, unrouted)[2] == 9


GOOD = sta_text({"slow": 19.2, "fast": 19.7}, {"slow": 0.58, "fast": 0.21})


@pytest.mark.parametrize("text", [
    GOOD.replace("sta done\n", ""),
    GOOD.replace("slack fast hold 0.21", "slack fast hold nan"),
    GOOD.replace("slack fast hold 0.21", "slack fast hold 1e+30"),
    GOOD.replace("slack fast hold 0.21\n", ""),
    GOOD.replace("slack slow setup 19.2", "slack slow setup INF ns"),
    GOOD.replace("slack slow setup 19.2", "slack slow setup 19.2.1"),
    GOOD.replace("slack slow setup", "slack typical setup"),
    GOOD.replace("unrouted_nets 0\n", ""),
    GOOD.replace("unrouted_nets 0", "unrouted_nets -1"),
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        flow_figures.parse_sta(text)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 1.5},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": True},
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(FlowError):
        flow_figures.route_counts(metrics)


def flow_tree(tmp_path):
    results = tmp_path / "results/ihp-sg13g2/hyddcc_ctrl/base"
    logs = tmp_path / "logs/ihp-sg13g2/hyddcc_ctrl/base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        (results / name).write_text("")
    (logs / "6_report.json").write_text("{}")
    (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())
    return results, logs


def run_figures(work):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run([sys.executable, str(ROOT / "flow/flow_figures.py"), str(work)],
                          env=env, capture_output=True, text=True)


def test_missing_flow_fails(tmp_path):
    done = run_figures(tmp_path / "none")
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", ["6_final.odb", "6_final.spef", "6_report.json",
                                  "5_2_route.json"])
def test_unfinished_flow_fails(tmp_path, name):
    results, logs = flow_tree(tmp_path)
    for folder in (results, logs):
        if (folder / name).exists():
            (folder / name).unlink()
    done = run_figures(tmp_path)
    assert done.returncode != 0
    assert "did not finish" in done.stderr
    assert " = " not in done.stdout


def test_truncated_route_report_fails(tmp_path):
    _, logs = flow_tree(tmp_path)
    text = (logs / "5_2_route.json").read_text()
    (logs / "5_2_route.json").write_text(text[: len(text) // 2])
    done = run_figures(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
