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


# ---- flow/write_spice.py

import write_spice  # noqa: E402

FINAL_V = """module hyddcc_ctrl (por_n, rst_n, sclk, sdi, sdo, sle, t1, t2, t3, t4, t5);
 input por_n; input rst_n; input sclk; input sdi; output sdo; input sle;
 output t1; output t2; output t3; output t4; output t5;
 wire _0_; wire net1; wire net2; wire net3; wire \\mode_q[0] ;
 sg13g2_nand2b_1 _2_ (.Y(_0_), .B(\\mode_q[0] ), .A_N(sdi));
 sg13g2_buf_1 input1 (.A(por_n), .X(net1));
 sg13g2_dfrbpq_1 \\mode_q[0]$_DFF_PN0_ (.RESET_B(net1), .D(_0_), .Q(\\mode_q[0] ), .CLK(sle));
 sg13g2_dfrbpq_1 \\shift_q[3]$_DFF_PN0_ (.RESET_B(net1), .D(sdi), .Q(net2), .CLK(sclk));
 sg13g2_buf_1 output4 (.A(net2), .X(sdo));
 sg13g2_fill_2 FILLER_0_1 ();
endmodule
"""


def kit_spice():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / write_spice.KIT_SPICE


def final_tree(tmp_path, text=FINAL_V):
    final = tmp_path / write_spice.FINAL
    final.parent.mkdir(parents=True)
    final.write_text(text)
    return tmp_path


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_netlist_known_answer(tmp_path):
    text = write_spice.netlist(final_tree(tmp_path), kit_spice())
    assert body(text) == [
        ".subckt hyddcc_ctrl sclk sdi sle rst_n por_n sdo t1 t2 t3 t4 t5 vddl vss",
        "Xff_mode_q_0 mode_q_0 sle n0 por_n_buf vddl vss sg13g2_dfrbpq_1",
        "Xff_shift_q_3 shift_q_3 sclk sdi por_n_buf vddl vss sg13g2_dfrbpq_1",
        "Xg_n0 n0 sdi mode_q_0 vddl vss sg13g2_nand2b_1",
        "Xin_por_n por_n_buf por_n vddl vss sg13g2_buf_1",
        "Xout_sdo sdo shift_q_3 vddl vss sg13g2_buf_1",
        ".ends hyddcc_ctrl",
    ]
    assert "left out: 1 sg13g2_fill_2" in text
    assert "generated file" in text.splitlines()[0]


@pytest.mark.parametrize("change", [
    lambda t: t.replace(" output t5;", ""),                                 # a port gone
    lambda t: t.replace("sg13g2_buf_1 input1", "sg13g2_nokit_1 input1"),    # not a kit cell
    lambda t: t.replace(".X(net1));", "));"),                               # pin unconnected
    lambda t: t.replace(".D(sdi)", ".D(1'b0)"),                             # a constant
    lambda t: t.replace("endmodule", "assign t1 = t2;\nendmodule"),
    lambda t: t[: len(t) // 2],                                             # truncated
])
def test_netlist_garbled_fails(tmp_path, change):
    with pytest.raises(write_spice.NetlistError):
        write_spice.netlist(final_tree(tmp_path, change(FINAL_V)), kit_spice())


def run_writer(*args):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run([sys.executable, str(ROOT / "flow/write_spice.py"), *map(str, args)],
                          env=env, capture_output=True, text=True)


def test_compare_counts_differing_lines(tmp_path):
    work = final_tree(tmp_path / "work")
    committed = tmp_path / "committed.sp"
    committed.write_text(write_spice.netlist(work, kit_spice()))
    done = run_writer("--compare", committed, work, tmp_path / "out.sp")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "netlist_differences = 0"
    # one instance changed: its old line and its new line
    committed.write_text(committed.read_text().replace("sg13g2_nand2b_1", "sg13g2_nand2_1"))
    done = run_writer("--compare", committed, work, tmp_path / "out.sp")
    assert done.stdout.strip() == "netlist_differences = 2"


def test_compare_without_flow_fails(tmp_path):
    committed = tmp_path / "committed.sp"
    committed.write_text("* nothing\n")
    done = run_writer("--compare", committed, tmp_path / "none", tmp_path / "out.sp")
    assert done.returncode != 0
    assert done.stdout == ""


def test_compare_without_committed_file_fails(tmp_path):
    work = final_tree(tmp_path / "work")
    done = run_writer("--compare", tmp_path / "missing.sp", work, tmp_path / "out.sp")
    assert done.returncode != 0
    assert done.stdout == ""
