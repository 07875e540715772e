#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)

# an unconstrained check comes back as about 1e30
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def parse_sta(text):
    slack = {check: {} for check in CHECKS}
    unrouted = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line)
        if match:
            corner, check, value = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"unknown slack line: {line}")
            try:
                number = float(value)
            except ValueError:
                raise FlowError(f"slack is not a number: {line}") from None
            if not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
                raise FlowError(f"no constrained path: {line}")
            slack[check][corner] = number
            continue
        match = re.fullmatch(r"unrouted_nets (\S+)", line)
        if match:
            if not match.group(1).isdigit():
                raise FlowError(f"unrouted count is not a count: {line}")
            unrouted = int(match.group(1))
        elif line == "sta done":
            finished = True

    if not finished:
        raise FlowError("the timing script did not reach its end")
    for check in CHECKS:
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
    if unrouted is None:
        raise FlowError("no unrouted-net count")
    return slack, unrouted


def worst(values):
    if not values:
        raise FlowError("no values to pick the worst from")
    return min(values.values())


def summary(slack, drc, antenna, unrouted):
    return worst(slack["setup"]), worst(slack["hold"]), drc + antenna + unrouted


def route_counts(metrics):
    counts = []
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"route report lacks {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{key} is not a count: {value!r}")
        counts.append(value)
    return tuple(counts)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run_sta(results, pdk_root):
    library = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    env = dict(
        os.environ,
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(ROOT / "flow/hyddcc_ctrl.sdc"),
        FLOW_SLOW_LIB=str(library / LIBERTY["slow"]),
        FLOW_FAST_LIB=str(library / LIBERTY["fast"]),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/flow_sta.tcl")]
    try:
        done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad did not run: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def figures(work, pdk_root):
    results = work / "results/ihp-sg13g2/hyddcc_ctrl/base"
    logs = work / "logs/ihp-sg13g2/hyddcc_ctrl/base"

    # a flow that stopped early leaves no final report
    needed = [results / name for name in ("6_final.odb", "6_final.spef", "6_final.gds")]
    needed += [logs / name for name in ("5_2_route.json", "6_report.json")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowError("the flow did not finish, missing: " + ", ".join(missing))
    read_json(logs / "6_report.json")

    drc, antenna = route_counts(read_json(logs / "5_2_route.json"))
    slack, unrouted = parse_sta(run_sta(results, pdk_root))
    for corner in CORNERS:
        print(f"{corner}: setup {slack['setup'][corner]:.3f} ns, hold {slack['hold'][corner]:.3f} ns",
              file=sys.stderr)
    print(f"route drc {drc}, antenna nets {antenna}, unrouted nets {unrouted}", file=sys.stderr)
    return summary(slack, drc, antenna, unrouted)


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else ROOT / "build/flow")
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        setup, hold, violations = figures(work, pdk_root)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
