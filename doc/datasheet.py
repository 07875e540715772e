#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the folder of a sign-off run of hyddcc."""
import argparse
import csv
import io
import json
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
EXTRACTED_MARK = "hyddcc_core, extracted by Magic"

# command benches carry no deck, so their source is known by name
COMMAND_SOURCES = {
    "rtl": "schematic (RTL)",
    "flow": "extracted (routed)",
    "rules": "layout",
}

MODEL_FIGURES = ("cmrr_err_db", "model_gain_db", "tr_gain_db", "model_bw_mhz", "tr_bw_mhz",
                 "model_cmrr_10khz_db", "tr_cmrr_10khz_db", "model_cmrr_1mhz_db",
                 "tr_cmrr_1mhz_db")
MODEL_CURVE_COLUMNS = ("freq_hz", "model_gain_db", "model_cmrr_db", "tr_gain_db", "tr_cmrr_db")

# parameter and condition as a customer reads them
PARAMETERS = {
    "gain": ("Differential gain", "10 kHz"),
    "gain_typical": ("Differential gain at the typical corner", "10 kHz"),
    "bandwidth": ("-3 dB bandwidth", "differential"),
    "cmrr_1mhz": ("CMRR", "1 MHz"),
    "cmrr_mismatch": ("CMRR with device mismatch", "10 kHz"),
    "offset": ("Input offset voltage, magnitude", "untrimmed"),
    "power": ("Power from VDD", "3.3 V, load included"),
    "cmrr_1mhz_stretch": ("CMRR, nominal devices", "1 MHz"),
    "noise": ("Input noise density", "100 kHz, sources included, .noise"),
    "pm_rofb": ("ROFB loop phase margin", "probe at the y3 net"),
    "pm_output": ("Output stage loop phase margin", "gain 6, 10 pF, 10 kOhm"),
    "powerup_oscillation": ("Output ripple after power-up", "peak-to-peak, 80 to 100 us"),
    "powerup_settles": ("Settled output offset after power-up", "(VOUT - VCMREF)/gain"),
    "testmode_normal": ("Gain in mode 0", "100 kHz, transient"),
    "testmode_open": ("|V(Y3) - VCMREF| in mode 1", "transient"),
    "testmode_short": ("Main DDCC input difference in mode 2", "share of the input"),
    "testmode_testpin": ("|V(TP) - V(Y3)| in mode 3", "transient, TP 10 MOhm"),
    "testmode_cmrr_gap": ("CMRR drop with the ROFB loop opened", "10 kHz"),
    "model_cmrr": ("Model CMRR error", "1 MHz, against extraction"),
    "logic_bench": ("Controller bench failures", "Icarus"),
    "logic_reset_unknowns": ("Unknown controller outputs after reset", "Icarus"),
    "flow_setup_slack": ("Controller setup slack", "slow and fast, 5 % derate"),
    "flow_hold_slack": ("Controller hold slack", "slow and fast, 5 % derate"),
    "flow_violations": ("Routed controller violations", "DRC, antenna, unrouted"),
    "pm_rofb_mode3": ("ROFB loop phase margin in mode 3", "100 pF on TP"),
    "rofb_crossover": ("ROFB loop crossover", ""),
    "rofb_gain_margin": ("ROFB loop gain margin", "every -180 deg crossing"),
    "rofb_peaking": ("Peaking of 1/(1 + T), ROFB loop", ""),
    "divider_arm": ("Common-mode divider arm", "lower of the two"),
    "powerup_drives": ("Switch drives off normal mode after power-up", "RST_N open"),
    "powerup_no_vddl": ("Switch drives off normal mode, VDDL absent", ""),
    "powerup_vddl_late": ("Switch drives off normal mode, VDDL 50 us late", ""),
    "powerup_rstn_high": ("Switch drives off normal mode, RST_N high", "flops from each code"),
    "testmode_switch_errors": ("Switch drives off the mode table", "test-mode transient"),
    "testmode_overlap": ("Switch overlap after SLE", "test-mode transient"),
    "vmid_transfer": ("|1 - k| of VMID against the input common mode", "1 MHz"),
    "latchup_tie_distance": ("Largest distance to a substrate tie (LU.b)", "N+ outside a well"),
    "wide_metal_spacing": ("Wide-metal spacing violations", "Metal1 to Metal5, TopMetal2"),
}

GROUPS = [
    ("Amplifier", ["gain", "gain_typical", "bandwidth", "cmrr_1mhz", "cmrr_mismatch", "offset",
                   "power", "cmrr_1mhz_stretch", "noise"]),
    ("Stability and power-up", ["pm_rofb", "pm_output", "powerup_oscillation",
                                "powerup_settles"]),
    ("Production test", ["testmode_normal", "testmode_open", "testmode_short",
                         "testmode_testpin", "testmode_cmrr_gap"]),
    ("Model", ["model_cmrr"]),
    ("Test controller", ["logic_bench", "logic_reset_unknowns", "flow_setup_slack",
                         "flow_hold_slack", "flow_violations"]),
]

# the project's own rows that a user of the part needs
OWN_SHOWN = ["pm_rofb_mode3", "rofb_crossover", "rofb_gain_margin", "rofb_peaking",
             "divider_arm", "powerup_drives", "powerup_no_vddl", "powerup_vddl_late",
             "powerup_rstn_high", "reset_ramps_brownout", "testmode_switch_errors",
             "testmode_overlap", "testmode_woken_gain", "screen_gain", "screen_out_dc",
             "screen_gain_seeds", "screen_out_dc_seeds", "pm_rofb_screen", "pd_idd_typical",
             "pd_idd", "pd_iddl", "pd_wake", "cmrr_1mhz_mismatch", "model_rofb_crossover"]

class DatasheetError(RuntimeError):
    """The run folder cannot give a datasheet (missing, garbled or inconsistent input)."""


@dataclass
class Value:
    row: str
    corner: str
    params: dict
    sample: int | None
    value: float
    unit: str

    @property
    def where(self):
        text = " ".join([self.corner] + [f"{k}={v}" for k, v in self.params.items()])
        return text + (f" sample {self.sample}" if self.sample is not None else "")


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    locked: bool
    stretch: bool = False
    corners: list = field(default_factory=lambda: list(CORNERS))
    at: dict = field(default_factory=dict)
    samples: int | None = None
    about: str = ""
    once: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Summary:
    row: Row
    values: list
    status: str
    source: str = ""
    low: float | None = None
    high: float | None = None
    typical: str = ""
    worst: Value | None = None
    reason: str = ""


# run data

WHERE = re.compile(r"^([a-z_]+)((?: [a-z_]+=[-\w.]+)*)(?: sample (\d+))?$")


def parse_where(text, lineno, corners=CORNERS):
    match = WHERE.match(text)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"values.csv line {lineno}: cannot read the point '{text}'")
    params = dict(item.split("=", 1) for item in match.group(2).split())
    sample = int(match.group(3)) if match.group(3) else None
    return match.group(1), params, sample


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values, seen = [], set()
    for lineno, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {lineno}: {len(fields)} fields, not 5")
        row, where, number, unit, _ = fields
        if not re.fullmatch(r"[a-z0-9_]+", row):
            raise DatasheetError(f"{path} line {lineno}: no row name")
        try:
            value = float(number)
        except ValueError:
            raise DatasheetError(f"{path} line {lineno}: '{number}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {lineno}: the value is {number}")
        corner, params, sample = parse_where(where, lineno)
        if (row, where) in seen:
            raise DatasheetError(f"{path} line {lineno}: {row} at {where} is given twice")
        seen.add((row, where))
        values.append(Value(row, corner, params, sample, value, unit))
    return values


def find_include(config, name):
    for base in (config.parent, ROOT):
        if (base / name).is_file():
            return base / name
    raise DatasheetError(f"{config}: the included {name} is missing")


def load_rows(config):
    """The locked rows of the included limits file, then the configuration's own rows."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    locked = {}
    if "include" in data:
        locked = tomllib.loads(find_include(config, data["include"]).read_text())
    once = {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}
    rows = []
    for spec, is_locked in [(s, True) for s in locked.get("spec", [])] + \
                           [(s, False) for s in data.get("spec", [])]:
        at = {k: (v if isinstance(v, list) else [v]) for k, v in spec.get("at", {}).items()}
        rows.append(Row(name=spec["name"], figure=spec["figure"], minimum=spec.get("min"),
                        maximum=spec.get("max"), unit=spec.get("unit", ""), locked=is_locked,
                        stretch=bool(spec.get("stretch", False)),
                        corners=list(spec.get("corners", CORNERS)), at=at,
                        samples=spec.get("samples"), about=spec.get("about", ""),
                        once=spec["figure"].split(".", 1)[0] in once))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config}: a row name appears twice")
    return rows


def read_pending(path):
    """Reasons of the open rows (hyddcc:spec:ROW); parts not built have keys with no colon."""
    rows = {}
    path = pathlib.Path(path)
    if not path.is_file():
        return rows
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") == 2:
            rows[key.split(":")[2]] = reason.strip()
    return rows


def read_report(run):
    path = pathlib.Path(run) / "report.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from None


# figure sources

def point_folders(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        return []
    return sorted(p for p in folder.iterdir() if p.is_dir())


def instantiates_core(deck):
    """True when a subcircuit instance in the deck is of hyddcc_core."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            nodes = [t for t in tokens[1:] if "=" not in t]
            if nodes and nodes[-1].lower() == "hyddcc_core":
                return True
    return False


def cells_extracted(folder):
    """True when the run's cells.spice opens with Magic's extraction of the core."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells} is missing")
    lines = [line for line in cells.read_text().splitlines() if line.strip()]
    if lines and lines[0].startswith("* The cells of bench"):
        lines = lines[1:]
    return bool(lines) and lines[0].lstrip("*").strip().startswith(EXTRACTED_MARK)


def point_source(folder):
    deck = folder / "run.sp"
    if deck.is_file():
        core = instantiates_core(deck.read_text())
        return "extracted" if core and cells_extracted(folder) else "schematic"
    if (folder / "command.log").is_file():
        bench = folder.parent.name
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        return "extracted" if cells_extracted(folder) else "schematic"
    raise DatasheetError(f"{folder}: neither run.sp nor command.log, so its source is unknown")


def bench_source(run, bench, cache):
    """One label for every run of the bench; runs that disagree are an error."""
    if bench not in cache:
        labels = {point_source(folder) for folder in point_folders(run, bench)}
        if len(labels) > 1:
            raise DatasheetError(f"bench {bench}: its runs simulate {sorted(labels)}")
        cache[bench] = labels.pop() if labels else ""
    return cache[bench]


# rows

def margin(value, row):
    """Distance inside the limits, negative outside: the least is the worst."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides) if sides else 0.0


def pick_worst(values, row):
    return min(values, key=lambda v: margin(v.value, row))


def typical_text(values, row):
    at_typical = [v for v in values if v.corner == "typical"]
    if not at_typical:
        return ""
    groups = {}
    for v in at_typical:
        groups.setdefault(v.params.get("vcm"), []).append(v.value)
    parts = []
    for key in sorted(groups, key=lambda k: (k is None, float(k) if k else 0.0)):
        numbers = groups[key]
        parts.append(fmt(numbers[0] if len(numbers) == 1 else float(np.median(numbers)), row))
    return " / ".join(parts)


def summarize(row, values, source="", reason=""):
    mine = [v for v in values if v.row == row.name]
    if not mine:
        return Summary(row, [], "not run", source=source, reason=reason)
    for v in mine:
        if v.unit != row.unit:
            raise DatasheetError(f"{row.name}: the run gives {v.unit!r}, the limits {row.unit!r}")
    numbers = [v.value for v in mine]
    worst = pick_worst(mine, row)
    met = margin(worst.value, row) >= 0
    if row.stretch:
        status = "met (stretch)" if met else "missed (stretch)"
    else:
        status = "met" if met else "unmet"
    return Summary(row, mine, status, source=source, low=min(numbers), high=max(numbers),
                   typical=typical_text(mine, row), worst=worst, reason=reason)


def check_report(summaries, report):
    """The run's own verdict on each row must agree with the one computed here."""
    if report is None:
        return
    items = {item["name"]: item["status"] for item in
             report.get("checks", {}).get("spec", {}).get("items", [])}
    for s in summaries:
        told = items.get(s.row.name)
        if told is None or s.status == "not run":
            continue
        if (told == "pass") != s.status.startswith("met"):
            raise DatasheetError(f"{s.row.name}: the run says {told}, its values say {s.status}")


def fmt(value, row=None):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6 and row is not None and not row.unit:
        return str(int(value))
    if 1e-2 <= abs(value) < 1e5:
        text = f"{value:#.4g}"
        return text.rstrip(".")
    return f"{value:.2e}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == row.maximum:
            return f"= {row.minimum:g}"
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    if row.maximum is not None:
        return f"<= {row.maximum:g}"
    return ""


def where_text(row):
    corners = row.corners
    if row.once:
        text = "no corners"
    elif list(corners) == list(CORNERS):
        text = "every corner"
    else:
        text = ", ".join(corners)
    if row.samples:
        text += f", {row.samples} seeds"
    for key, options in row.at.items():
        if key == "vcm":
            text += ", vcm " + " and ".join(str(o) for o in options) + " V"
        else:
            text += f", {key} " + ", ".join(str(o) for o in options)
    return text


# model bench

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(folder):
    for name in ("command.log", "post.log", "run.log"):
        log = folder / name
        if log.is_file():
            figures = {}
            for line in log.read_text().splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        continue
            return figures
    raise DatasheetError(f"{folder}: no log with the bench's figures")


FOLDER = re.compile(r"^(typical|slow_hot|slow_cold|fast_cold)((?:_[a-z]+_[-\d.]+)*)$")


def folder_point(folder):
    match = FOLDER.match(folder.name)
    if not match:
        raise DatasheetError(f"{folder}: the folder names no corner")
    rest = re.findall(r"_([a-z]+)_([-\d.]+)", match.group(2))
    return match.group(1), dict(rest)


def read_curves(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    data = load_numbers(path, len(MODEL_CURVE_COLUMNS))
    if data.shape[0] < 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequencies are too few or do not rise")
    return data


def read_model(run):
    """None when the run has no model bench, else one record per corner and vcm."""
    folders = point_folders(run, "model")
    if not folders:
        return None
    points = []
    for folder in folders:
        corner, params = folder_point(folder)
        figures = read_figures(folder)
        missing = [name for name in MODEL_FIGURES
                   if not math.isfinite(figures.get(name, math.nan))]
        if missing:
            raise DatasheetError(f"{folder}: the model bench printed no {', '.join(missing)}")
        points.append({"corner": corner, "vcm": params.get("vcm"), "figures": figures,
                       "curves": read_curves(folder / "model_curves.txt"),
                       "source": "extracted" if cells_extracted(folder) else "schematic"})
    order = {c: i for i, c in enumerate(CORNERS)}
    return sorted(points, key=lambda p: (order[p["corner"]], p["vcm"] or ""))


# waveforms

def load_numbers(path, columns, skip=0):
    try:
        data = np.loadtxt(path, skiprows=skip, ndmin=2)
    except (ValueError, OSError) as err:
        raise DatasheetError(f"{path}: {err}") from None
    if data.shape[1] != columns or data.shape[0] == 0 or not np.isfinite(data).all():
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"not {columns} finite columns")
    return data


def read_vectors(path, vectors, width):
    """wrdata of `vectors` vectors, each `width` columns wide with its own sweep column first;
    every sweep column must be the same."""
    data = load_numbers(path, width * vectors)
    sweep = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, width * k], sweep):
            raise DatasheetError(f"{path}: the vectors have different sweep points")
    return sweep, data


def read_ac(path, vectors):
    """wrdata of an AC run: frequency and complex vectors."""
    freq, data = read_vectors(path, vectors, 3)
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def read_tran(path, vectors):
    time, data = read_vectors(path, vectors, 2)
    if np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{path}: the time does not rise")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]


def frequency_curves(run):
    """Gain and CMRR in dB at each corner and vcm from the ac and cmrr benches."""
    curves = {}
    for folder in point_folders(run, "ac"):
        corner, params = folder_point(folder)
        freq, (out,) = read_ac(folder / "ac_out.txt", 1)
        curves.setdefault((corner, params.get("vcm")), {})["gain"] = (freq, 20 * np.log10(
            np.abs(out)))
    for folder in point_folders(run, "cmrr"):
        corner, params = folder_point(folder)
        freq, vectors = read_ac(folder / "cm_out.txt", 7)
        freq_d, (ad,) = read_ac(folder / "dm_out.txt", 1)
        if len(freq_d) != len(freq) or not np.allclose(freq_d, freq):
            raise DatasheetError(f"{folder}: the common-mode and differential sweeps differ")
        cmrr = 20 * np.log10(np.abs(ad) / np.abs(vectors[0]))
        curves.setdefault((corner, params.get("vcm")), {})["cmrr"] = (freq, cmrr)
    return curves


# plots

COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
           "fast_cold": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def png(plt, fig):
    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    return buffer.getvalue()


def plot_frequency(curves, model):
    plt = pyplot()
    vcms = sorted({vcm for _, vcm in curves}, key=lambda v: float(v) if v else 0.0)
    fig, axes = plt.subplots(2, len(vcms), figsize=(8, 5), sharex=True, squeeze=False)
    for column, vcm in enumerate(vcms):
        gain_axis, cmrr_axis = axes[0][column], axes[1][column]
        for corner in CORNERS:
            data = curves.get((corner, vcm), {})
            if "gain" in data:
                gain_axis.semilogx(*data["gain"], color=COLOURS[corner], lw=1, label=corner)
            if "cmrr" in data:
                cmrr_axis.semilogx(*data["cmrr"], color=COLOURS[corner], lw=1, label=corner)
            for point in model or []:
                if point["corner"] == corner and point["vcm"] == vcm:
                    freq = point["curves"][:, 0]
                    gain_axis.semilogx(freq, point["curves"][:, 1], "--", color=COLOURS[corner],
                                       lw=1)
                    cmrr_axis.semilogx(freq, point["curves"][:, 2], "--", color=COLOURS[corner],
                                       lw=1)
        title = f"vcm {vcm} V" if vcm else ""
        gain_axis.set_title(f"differential gain, {title}")
        gain_axis.set_ylabel("dB")
        gain_axis.set_ylim(0, 50)
        cmrr_axis.set_title(f"CMRR, {title}")
        cmrr_axis.set_ylabel("dB")
        cmrr_axis.set_xlabel("frequency (Hz)")
        cmrr_axis.set_xlim(1e3, 1e8)
    axes[0][0].legend(loc="lower left", fontsize=7)
    if model:
        axes[1][0].plot([], [], "k--", lw=1, label="model")
        axes[1][0].legend(loc="lower left", fontsize=7)
    return png(plt, fig)


def seeds(values, row):
    by_vcm = {}
    for v in values:
        if v.row == row:
            by_vcm.setdefault(v.params.get("vcm"), []).append((v.sample, v.value))
    return {vcm: sorted(points) for vcm, points in by_vcm.items()}


def plot_mismatch(values, rows):
    plt = pyplot()
    panels = [("cmrr_mismatch", "CMRR at 10 kHz", "dB"), ("offset", "offset magnitude", "mV"),
              ("testmode_cmrr_gap", "CMRR drop, loop opened", "dB")]
    panels = [p for p in panels if any(v.row == p[0] for v in values)]
    fig, axes = plt.subplots(1, len(panels), figsize=(8, 3.6), squeeze=False)
    for axis, (name, title, unit) in zip(axes[0], panels):
        for marker, (vcm, points) in zip("os^", sorted(seeds(values, name).items(),
                                                      key=lambda item: item[0] or "")):
            x, y = zip(*points)
            axis.plot(x, y, marker, ms=4, fillstyle="none",
                      label=f"vcm {vcm} V" if vcm else None)
        row = rows.get(name)
        for bound in (row.minimum, row.maximum) if row else ():
            if bound is not None:
                axis.axhline(bound, color="k", lw=0.8, ls=":")
        axis.set_title(title)
        axis.set_xlabel("seed")
        axis.set_ylabel(unit)
        if any(vcm for vcm in seeds(values, name)):
            axis.legend(fontsize=7)
    return png(plt, fig)


def plot_powerup(folders):
    plt = pyplot()
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for folder in folders:
        _, params = folder_point(folder)
        time, (out, ref, _) = read_tran(folder / "pu_wave.txt", 3)
        label = f"vcm {params['vcm']} V" if "vcm" in params else "vcm 1.65 V"
        upper.plot(time * 1e6, out, lw=0.8, label=f"OUT, {label}")
        lower.plot(time * 1e6, (out - ref) * 1e3, lw=0.8, label=label)
    upper.plot(time * 1e6, ref, "k:", lw=0.8, label="VCMREF")
    upper.set_ylabel("V")
    upper.set_title("power-up at typical: supplies and references ramp over 10 us")
    upper.legend(fontsize=7)
    lower.set_ylabel("OUT - VCMREF (mV)")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-100, 300)
    lower.set_title("2 mV differential step at 50 us, 50 mV common-mode step at 65 us")
    return png(plt, fig)


MODE_NAMES = {0: "normal", 1: "loop opened", 2: "inputs shorted", 3: "Y3 to TP",
              4: "loop screen", 5: "power-down"}
# drive columns of the test-mode transient: time, vdd, s1..s6, pd, then the complements
DRIVES = ["S1", "S2", "S3", "S4", "S5", "S6", "pd"]


def modes_from_drives(drives):
    """Mode at each sample from the drives S1..S6 and pd, against half of VDD: 0 to 3, 4 for the
    loop screen (1100), 5 for power-down (1101)."""
    half = drives[:, 1:2] / 2
    on = drives[:, 2:2 + len(DRIVES)] > half
    mode = np.zeros(len(drives), dtype=int)
    mode[~on[:, 2] & on[:, 3]] = 1
    mode[on[:, 1] & ~on[:, 0]] = 2
    mode[on[:, 4]] = 3
    mode[on[:, 5]] = 4
    mode[on[:, 6]] = 5
    return mode


def plot_mode_change(folder):
    plt = pyplot()
    analog = load_numbers(folder / "tm_analog.dat", 6, skip=1)
    drives = load_numbers(folder / "tm_drives.dat", 2 + 2 * len(DRIVES), skip=1)
    time, out = analog[:, 0] * 1e6, analog[:, 1]
    mode = modes_from_drives(drives)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                       gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, out, lw=0.6, color="tab:blue")
    upper.set_ylabel("OUT (V)")
    top = len(DRIVES) - 1
    for k in range(len(DRIVES)):
        level = drives[:, 2 + k] / np.maximum(drives[:, 1], 1e-3)
        lower.plot(drives[:, 0] * 1e6, 1.3 * (top - k) + np.clip(level, 0, 1), lw=0.8)
    lower.set_yticks([1.3 * (top - k) + 0.5 for k in range(len(DRIVES))], DRIVES)
    lower.set_xlabel("time (us)")
    lower.grid(False)
    shown_from = 15.0
    start = 0
    changes = list(np.nonzero(np.diff(mode))[0] + 1) + [len(mode)]
    for end in changes:
        t0, t1 = max(drives[start, 0] * 1e6, shown_from), drives[end - 1, 0] * 1e6
        if t1 - t0 > 4:
            upper.text((t0 + t1) / 2, 0.96, f"mode {mode[start]}\n{MODE_NAMES[mode[start]]}",
                       ha="center", va="top", fontsize=7,
                       transform=upper.get_xaxis_transform())
        if t0 > shown_from:
            upper.axvline(t0, color="k", lw=0.5, ls=":")
        start = end
    visible = out[time >= shown_from]
    spread = np.ptp(visible)
    upper.set_ylim(visible.min() - 0.1 * spread, visible.max() + 0.35 * spread)
    upper.set_xlim(shown_from, time[-1])
    return png(plt, fig)


# document

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |"
            for line in lines]
    return "\n".join(out)


def status_cell(summary):
    return f"**{summary.status}**" if summary.status in ("unmet", "not run") else summary.status


def row_line(summary):
    row = summary.row
    parameter, condition = PARAMETERS.get(row.name, (row.about or row.name, ""))
    conditions = ", ".join(part for part in (condition, where_text(row)) if part)
    return [f"{parameter} (`{row.name}`)", conditions, fmt(summary.low, row), summary.typical,
            fmt(summary.high, row), row.unit, limit_text(row),
            status_cell(summary), summary.source]


HEADER = ["Parameter (row)", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Status",
          "Source"]


def open_notes(summaries):
    notes = []
    for s in summaries:
        if s.status in ("unmet", "not run", "missed (stretch)"):
            text = f"- `{s.row.name}`: {s.status}"
            if s.worst is not None:
                text += f", worst {fmt(s.worst.value, s.row)} {s.row.unit} at {s.worst.where}"
            if s.row.name == "testmode_cmrr_gap" and s.values:
                text += ". Its analysis and open item are under Test mode, common-mode screen"
            elif s.reason:
                text += f". Open item: {s.reason}"
            elif s.status != "missed (stretch)":
                text += ". No reason is recorded in the pending list"
            notes.append(text + ".")
    return notes


def gap_section(summary):
    if summary is None or not summary.values:
        return []
    values = [v.value for v in summary.values]
    limit = summary.row.minimum
    under = sum(1 for v in values if limit is not None and v < limit)
    lines = [
        "### Common-mode screen",
        "",
        "The screen compares the CMRR at 10 kHz in mode 0 with the CMRR in mode 1, where the "
        "ROFB loop is opened, on every seed of the mismatch run. It can only show a drop when "
        "the common-mode error that both DDCCs share is much larger than their random part, "
        "because ROFB cancels the shared part alone. The ROFB loop must also hold the CMRR at "
        "1 MHz, which caps the shared error.",
        "",
    ]
    if summary.status == "unmet":
        lines += [
            "In this architecture the shared error of each DDCC is comparable to its random "
            "part, not the 45 times that a 20 dB drop on every seed needs, so the row is out of "
            "reach and is printed as unmet. A trimmed match between the main and redundant "
            "DDCCs is the route to it.",
            "",
        ]
    lines += [f"In this run the drop ranges from {fmt(min(values))} to {fmt(max(values))} dB "
              f"over the {len(values)} seeds, and {under} of them fall short of {limit:g} dB.",
              ""]
    if summary.status == "unmet":
        if summary.reason:
            lines += [f"Open item: {summary.reason}.", ""]
        else:
            lines += ["No reason for this row is recorded in the pending list.", ""]
    return lines


def model_section(model, name):
    lines = ["## Model", ""]
    if model is None:
        return lines + ["The Verilog-A model is not in this run, so no figure of this datasheet "
                        "comes from it and the model_cmrr row is printed as not run.", ""]
    source = " and ".join(sorted({point["source"] for point in model}))
    lines += [
        "The Verilog-A model takes its parameters from block simulations of the core and the "
        "op-amps at the same corner. The table gives its figures beside those of the amplifier "
        f"({source}) in the same testbench.",
        "",
        f"Model bench of the sign-off run on commit {name}.",
        "",
    ]
    body = []
    for point in model:
        f = point["figures"]
        pairs = [("model_gain_db", "tr_gain_db"), ("model_bw_mhz", "tr_bw_mhz"),
                 ("model_cmrr_10khz_db", "tr_cmrr_10khz_db"),
                 ("model_cmrr_1mhz_db", "tr_cmrr_1mhz_db")]
        body.append([point["corner"], point["vcm"] or ""] +
                    [f"{fmt(f[a])} / {fmt(f[b])}" for a, b in pairs] + [fmt(f["cmrr_err_db"])])
    lines.append(table(["Corner", "vcm (V)", "Gain (dB)", "Bandwidth (MHz)",
                        "CMRR 10 kHz (dB)", "CMRR 1 MHz (dB)", "CMRR error at 1 MHz (dB)"],
                       body))
    lines += ["", f"Each pair reads model / {source}. The model's curves are drawn dashed in "
              "the frequency plots.", ""]
    return lines


def layout_section(core, core_name, core_config):
    lines = ["## Layout", "",
             "The core (both DDCCs and the common-mode divider) and every other block of the "
             "signal path are drawn from the PDK's PCells, one script a block. In the core the "
             "input pairs are common-centroid with dummies at both ends, y1m and y2m have the "
             "same neighbours, every matched row has dummies, and the redundant DDCC mirrors "
             "the main one. The networks are built from equal resistor units, interdigitated; "
             "the op-amps' input pairs are common-centroid with dummies; the bias cell's "
             "reference and copies share one row; the transmission gate is symmetric about its "
             "signal path. Every row marked extracted simulates Magic's extraction of these "
             "layouts in place of the blocks' schematics.", "",
             "| Core | ROFB network | Gain network | Output network |",
             "|---|---|---|---|",
             "| ![core](core_layout.png) | ![ROFB network](rofb_net_layout.png) | "
             "![gain network](gain_net_layout.png) | ![output network](out_net_layout.png) |", "",
             "| ROFB op-amp | Output op-amp | Bias cell | Transmission gate |",
             "|---|---|---|---|",
             "| ![ROFB op-amp](rofb_amp_layout.png) | ![output op-amp](out_amp_layout.png) | "
             "![bias cell](bias_layout.png) | ![transmission gate](tgate_layout.png) |", ""]
    if core is None:
        return lines + ["The core's own sign-off run is not given to this datasheet.", ""]
    report = read_report(core)
    if report is None:
        raise DatasheetError(f"{core}/report.json is missing")
    checks = report.get("checks", {})
    body = []
    for check in ("drc", "lvs", "pex"):
        for item in checks.get(check, {}).get("items", []):
            body.append([check.upper() if check != "pex" else "extraction", item["name"],
                         item["status"], item["text"].split(" in build/")[0]])
    lines += [f"Sign-off run of the core alone on commit {core_name} "
              f"(verdict {report.get('verdict', 'unknown')}).", ""]
    lines += [table(["Check", "Cell", "Status", "Result"], body), ""]
    rows = load_rows(core_config)
    values = read_values(pathlib.Path(core) / "spec" / "values.csv")
    cache = {}
    summaries = [summarize(row, values, bench_source(core, row.bench, cache)) for row in rows]
    check_report(summaries, report)
    lines += [table(HEADER, [row_line(s) for s in summaries]), ""]
    return lines


BLOCK_DIAGRAM = """\
```
 INP --+--[S1p]-- Y1 ┐ main DDCC     X --R1--- VCMREF     Z --R2--- VCMREF
       |             │ Vx = Y1-Y2+Y3                       |
 INN --+--[S1n]-- Y2 ┤ Iz = alpha Ix                       +--> output amp x6 --> OUT
       |          Y3 ┘ <-------------+                          (R3, R4 = 5 R3)
   rhigh || Cmim                     | y3 net
       |                             +--[S3]-- FB <-- ROFB amp, gain -0.6 about VCMREF
     VMID                            +--[S4]-- VCMREF (mode 1)
       |                                       FB --[S5]-- Riso -- TP (mode 3)
       +-- Y1, Y2 ┐ redundant DDCC   X --R1r-- VCMREF
     y3 net -- Y3 ┘                  Z --Rin--> ROFB amp (-)

 S2p, S2n tie Y1, Y2 to VMID (mode 2).  Bias mirror: IREF to each block.
 Test controller on VDDL: shift register, mode register, RST_N and power-on reset,
 level shifters to VDD, break-before-make switch driver for S1 to S5.
```"""

PINS = [
    ("inp", "input", "analog, VDD", "non-inverting input"),
    ("inn", "input", "analog, VDD", "inverting input"),
    ("out", "output", "analog, VDD", "VCMREF + 100 (V(inp) - V(inn)), drives 10 pF parallel "
     "10 kOhm"),
    ("vcmref", "input", "analog, VDD", "reference of the output and of every resistor, 1.65 V"),
    ("iref", "input", "analog, VDD", "bias reference, 10 uA into the pin"),
    ("tp", "output", "analog, VDD", "test pin: the ROFB output through S5 and Riso in mode 3, "
     "open otherwise"),
    ("sclk", "input", "digital, VDDL", "serial clock, 10 MHz at most, data taken on the "
     "rising edge"),
    ("sdi", "input", "digital, VDDL", "serial data, MSB first"),
    ("sle", "input", "digital, VDDL", "load enable: a rising edge copies the shift register "
     "into the mode register"),
    ("rst_n", "input", "digital, VDDL", "asynchronous reset, active low, on-chip pull-down "
     "(500 kOhm)"),
    ("sdo", "output", "digital, VDDL", "MSB of the shift register, for read-back"),
    ("vdd", "supply", "VDD", "analog supply, 3.0 to 3.6 V"),
    ("vddl", "supply", "VDDL", "test controller supply, 1.08 to 1.32 V"),
    ("vss", "ground", "", "ground of both domains"),
]

CONDITIONS = [
    ("VDD", "3.0", "3.3", "3.6", "V"),
    ("VDDL", "1.08", "1.2", "1.32", "V"),
    ("Temperature", "-40", "27", "125", "C"),
    ("Input common mode", "1.3", "1.65", "2.0", "V"),
    ("VCMREF", "", "1.65", "", "V"),
    ("IREF, into the pin", "", "10", "", "uA"),
    ("Source resistance, each input", "", "1", "", "kOhm"),
    ("Load on OUT", "", "10 pF parallel 10 kOhm", "", ""),
    ("Load on TP (tester channel)", "", "10 MOhm, 10 to 100 pF", "", ""),
    ("SCLK frequency", "", "", "10", "MHz"),
]

CORNER_TABLE = [
    ("typical", "tt", "3.3", "27", "typical", "1.2"),
    ("slow_hot", "ss", "3.0", "125", "wcs", "1.08"),
    ("slow_cold", "ss", "3.0", "-40", "wcs", "1.08"),
    ("fast_cold", "ff", "3.6", "-40", "bcs", "1.32"),
]

MODES = [
    ("xx00 but 1100", "normal (reset state)", "0 0 0 0 0", "on", "off", "on", "off", "off", "off",
     "on"),
    ("xx01 but 1101", "ROFB loop opened, Y3 at VCMREF", "1 0 0 0 0", "on", "off", "off", "on",
     "off", "off", "on"),
    ("xx10", "inputs shorted to VMID, for offset", "0 1 0 0 0", "off", "on", "on", "off", "off",
     "off", "on"),
    ("xx11", "Y3 to the test pin", "0 0 1 0 0", "on", "off", "on", "off", "on", "off", "on"),
    ("1100", "loop screen, TP to the ROFB summing node", "0 0 0 1 0", "on", "off", "on", "off",
     "off", "on", "on"),
    ("1101", "power-down", "0 0 0 0 1", "on", "off", "on", "off", "off", "off", "off"),
]


def seed_statistics(values, rows):
    """Mean, sigma (n - 1), minimum and maximum of every seeded row, one line for each of its
    conditions at each corner; a row with a single seed gives no sigma and is an error."""
    lines = []
    for row in rows:
        if not row.samples:
            continue
        groups = {}
        for v in values:
            if v.row == row.name and v.sample is not None:
                key = " ".join([v.corner] + [f"{k}={p}" for k, p in sorted(v.params.items())])
                groups.setdefault(key, []).append(v.value)
        for key in sorted(groups):
            numbers = np.array(groups[key])
            if len(numbers) < 2:
                raise DatasheetError(f"{row.name} at {key}: one seed gives no sigma")
            name = PARAMETERS.get(row.name, (row.name, ""))[0]
            lines.append((f"{name} ({row.name})", key, str(len(numbers)),
                          fmt(float(numbers.mean())), fmt(float(numbers.std(ddof=1))),
                          fmt(float(numbers.min())), fmt(float(numbers.max())), row.unit))
    return lines


def features(by_name):
    def span(name):
        s = by_name.get(name)
        if s is None or not s.values:
            return None
        return s

    lines = []
    gain, bandwidth, cmrr = span("gain"), span("bandwidth"), span("cmrr_1mhz")
    offset, power, noise = span("offset"), span("power"), span("noise")
    if gain:
        lines.append(f"- Gain 40 dB ({fmt(gain.low)} to {fmt(gain.high)} dB over the corners)")
    if bandwidth:
        lines.append(f"- -3 dB bandwidth of {fmt(bandwidth.low)} MHz or more at every corner")
    if cmrr:
        lines.append(f"- CMRR at 1 MHz of {fmt(cmrr.low)} dB or more at every corner")
    if offset:
        lines.append(f"- Untrimmed offset of {fmt(offset.high)} mV or less over "
                     f"{offset.row.samples or 1} mismatch seeds")
    if power:
        lines.append(f"- Power {fmt(power.high)} mW at 3.3 V")
    if noise:
        lines.append(f"- Input noise {fmt(noise.high)} nV/rtHz at 100 kHz")
    lines.append("- 3.0 to 3.6 V, -40 to 125 C, input common mode 1.3 to 2.0 V")
    lines.append("- Serial test mode with four modes for production screening, a loop screen "
                 "and power-down")
    return lines


def span_text(summary):
    """'low to high unit' of a row's values in this run, or None when it has none."""
    if summary is None or not summary.values:
        return None
    unit = f" {summary.row.unit}" if summary.row.unit else ""
    return f"{fmt(summary.low)} to {fmt(summary.high)}{unit}"


def screen_section(by_name):
    gain, dc = by_name.get("screen_gain"), by_name.get("screen_out_dc")
    seeds = by_name.get("screen_gain_seeds")
    lines = ["### Loop screen (code 1100)", ""]
    if span_text(gain) is None or span_text(dc) is None:
        return lines + ["The screen bench is not in this run.", ""]
    lines += [
        "The loop screen measures the ROFB loop's gain itself. With code 1100 loaded, S6 joins "
        "TP to the ROFB amplifier's summing node through Rinj (140 kOhm), and S3 keeps the loop "
        "closed. The tester drives TP through its 50 Ohm channel and 100 pF with a 6 mV tone "
        "at 1 kHz about VCMREF, with both inputs at the common mode, and reads OUT.",
        "",
        f"- Pass: |OUT / V(TP)| at 1 kHz within {limit_text(gain.row)} dB and OUT's DC within "
        f"{limit_text(dc.row)} mV of VCMREF.",
        f"- In this run: {span_text(gain)} and {span_text(dc)} ({where_text(gain.row)})"
        + (f"; {span_text(seeds)} on {seeds.row.samples} seeds at typical" if span_text(seeds)
           else "") + ".",
        "- A loop without gain reads about 28 dB, and a loop cut at S3 puts OUT 1.3 V or more "
        "off VCMREF (the screen bench on planted defects: S3 stuck open, the redundant DDCC "
        "unbiased, Rin open).",
        "",
    ]
    return lines


def powerdown_section(by_name):
    names = ["pd_idd_typical", "pd_idd", "pd_iddl", "pd_wake"]
    spans = {n: span_text(by_name.get(n)) for n in names}
    lines = ["### Power-down (code 1101)", ""]
    if any(v is None for v in spans.values()):
        return lines + ["The power-down bench is not in this run.", ""]
    lines += [
        "Code 1101 stops every supply branch: the bias copies, the DDCCs, both op-amps and t5's "
        "own level shifter, which draws leakage alone. IREF keeps its diode, so the reference "
        "node stays defined. Any other code wakes the part, and OUT settles from the SLE edge "
        "that leaves 1101. The currents are read from the transient, never from an operating "
        "point.",
        "",
        table(["Parameter", "Limit", "In this run", "Where"],
              [("VDD current in power-down, typical", limit_text(by_name[names[0]].row) + " uA",
                spans[names[0]], where_text(by_name[names[0]].row)),
               ("VDD current in power-down", limit_text(by_name[names[1]].row) + " uA",
                spans[names[1]], where_text(by_name[names[1]].row)),
               ("VDDL current in power-down", limit_text(by_name[names[2]].row) + " uA",
                spans[names[2]], where_text(by_name[names[2]].row)),
               ("Wake-up to within 1 mV of OUT, 5 mV input difference",
                limit_text(by_name[names[3]].row) + " us", spans[names[3]],
                where_text(by_name[names[3]].row))]),
        "",
    ]
    return lines


@dataclass
class Run:
    values: list
    rows: list
    summaries: list
    model: list | None
    report: dict | None
    sources: dict


def collect(run, config):
    run = pathlib.Path(run)
    if not run.is_dir():
        raise DatasheetError(f"{run} is not a folder")
    values = read_values(run / "spec" / "values.csv")
    rows = load_rows(config)
    pending = read_pending(pathlib.Path(config).parent / "pending")
    report = read_report(run)
    model = read_model(run)

    cache = {}
    summaries = []
    for row in rows:
        source = bench_source(run, row.bench, cache)
        if row.bench == "model" and source:
            source = "model"
        summaries.append(summarize(row, values, source, pending.get(row.name, "")))
    check_report(summaries, report)
    for bench in ("ac", "cmrr", "mismatch", "testmode_ac", "powerup", "testmode"):
        bench_source(run, bench, cache)
    return Run(values, rows, summaries, model, report, cache)


def build(run, name, core=None, config=None, plots=True):
    """The datasheet's text and its PNGs (name to bytes); nothing is written here."""
    run = pathlib.Path(run)
    config = pathlib.Path(config or ROOT / "signoff" / "hyddcc.toml")
    data = collect(run, config)
    values, rows, summaries, model, report = (data.values, data.rows, data.summaries,
                                              data.model, data.report)
    by_name = {s.row.name: s for s in summaries}
    sources = data.sources
    rows_by_name = {row.name: row for row in rows}

    signoff = f"signoff {report['version']}, verdict {report['verdict']}" if report else \
        "no report.json"
    caption = f"Sign-off run on commit {name} ({signoff})."

    images = {}
    has_curves = bool(point_folders(run, "ac") or point_folders(run, "cmrr"))
    tm_typical = run / "spec" / "testmode" / "typical"
    has_modes = (tm_typical / "tm_analog.dat").is_file() and \
        (tm_typical / "tm_drives.dat").is_file()
    powerup = [f for f in point_folders(run, "powerup")
               if folder_point(f)[0] == "typical" and "vcm" in folder_point(f)[1]]
    if plots:
        if has_curves:
            images["datasheet_frequency.png"] = plot_frequency(frequency_curves(run), model)
        if any(v.row in ("cmrr_mismatch", "offset") for v in values):
            images["datasheet_mismatch.png"] = plot_mismatch(values, rows_by_name)
        if powerup:
            images["datasheet_powerup.png"] = plot_powerup(powerup)
        if has_modes:
            images["datasheet_modes.png"] = plot_mode_change(tm_typical)

    out = [
        "# hyddcc current-mode instrumentation amplifier",
        "",
        f"Generated by `doc/datasheet.py` from the sign-off run on commit {name}. Edit the "
        "script, not this file.",
        "",
        "## Description",
        "",
        "hyddcc is a current-mode instrumentation amplifier with a gain of 40 dB for "
        "data-acquisition and measurement chips in SG13G2. It is built on a differential "
        "difference current conveyor (DDCC). A matched redundant DDCC and redundant output "
        "feedback (ROFB) cancel the common-mode error that the two DDCCs share, so the "
        "common-mode rejection holds out to 1 MHz. The circuit uses sg13_hv devices, rppd and "
        "rhigh resistors and cap_cmim capacitors. A 1.2 V serial test controller selects four "
        "modes for production screening.",
        "",
    ]
    out += features(by_name)
    out += [
        "",
        "## Block diagram",
        "",
        "The main DDCC converts the input difference into a current through R1, and its Z "
        "output copies that current into R2. The output amplifier, a non-inverting stage of "
        "gain 6, buffers the voltage on R2. The common-mode divider (two rhigh arms of at least "
        "200 kOhm, each shunted by a cap_cmim) drives the inputs of the redundant DDCC with the "
        "common mode alone. The ROFB amplifier, an inverting stage of gain 0.6 about VCMREF, "
        "feeds the redundant DDCC's Z current back into the Y3 inputs of both DDCCs, which "
        "cancels the common-mode error they share. Every resistor returns to VCMREF.",
        "",
        BLOCK_DIAGRAM,
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Domain", "Function"], PINS),
        "",
        "## Operating conditions",
        "",
        table(["Parameter", "Min", "Typ", "Max", "Unit"], CONDITIONS),
        "",
        "Every figure below is simulated at these four corners. Rows held at two common modes "
        "are simulated at 1.3 V and at 2.0 V.",
        "",
        table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors",
               "VDDL (V)"], CORNER_TABLE),
        "",
        "## Electrical characteristics",
        "",
        caption + " Min and Max span every corner, common mode and seed that the row names. "
        "Typ is the typical corner, at vcm 1.3 / 2.0 V where the row is held at both, and the "
        "median of the seeds for a mismatch row. The source says whether the figure comes from "
        "the model, the schematic, or the extracted layouts of the core and the other drawn "
        "blocks (with the test-mode chain and the controller as schematics). A run is marked "
        "extracted when its deck instantiates hyddcc_core and the cell netlist that signoff "
        "wrote for it holds Magic's extraction of the core.",
        "",
    ]

    shown = set()
    for title, names in GROUPS:
        group = [by_name[n] for n in names if n in by_name and by_name[n].row.locked]
        shown.update(s.row.name for s in group)
        if group:
            out += [f"### {title}", "", table(HEADER, [row_line(s) for s in group]), ""]
    rest = [s for s in summaries if s.row.locked and s.row.name not in shown]
    if rest:
        out += ["### Other specified rows", "", table(HEADER, [row_line(s) for s in rest]), ""]
    own = [by_name[n] for n in OWN_SHOWN if n in by_name and not by_name[n].row.locked]
    if own:
        out += ["### Design margins", "",
                "These rows are the design's own, beyond the specification.", "",
                table(HEADER, [row_line(s) for s in own]), ""]

    notes = open_notes([s for s in summaries if s.row.locked or s in own])
    if notes:
        out += ["### Open and unmet rows", ""] + notes + [""]

    out += ["## Typical performance", "", caption, ""]
    if has_curves:
        shown = []
        if sources["ac"]:
            shown.append(f"Differential gain (ac bench, {sources['ac']}, 1 V differential "
                         "input)")
        if sources["cmrr"]:
            shown.append(f"CMRR (cmrr bench, {sources['cmrr']})")
        out += [" and ".join(shown) + " against frequency at each corner and common mode."
                + (" Dashed lines are the model." if model else
                   " The model is not in this run."), "",
                "![gain and CMRR against frequency](datasheet_frequency.png)", ""]
    else:
        out += ["The ac and cmrr benches are not in this run.", ""]
    if any(v.row in ("cmrr_mismatch", "offset") for v in values):
        count = len({v.sample for v in values if v.row in ("cmrr_mismatch", "offset")})
        out += [f"The {count}-seed mismatch run at typical: CMRR at 10 kHz and input offset at "
                f"each common mode (mismatch bench, {sources['mismatch']}), and the production "
                f"screen's CMRR drop (testmode_ac bench, {sources['testmode_ac'] or 'not run'}). "
                "Dotted lines are the limits.", "",
                "![mismatch run](datasheet_mismatch.png)", ""]
    else:
        out += ["The mismatch run is not in this run.", ""]
    stats = seed_statistics(values, rows)
    if stats:
        out += ["Every seeded row's statistics over its mismatch seeds (sigma with n - 1):", "",
                table(["Parameter (row)", "Conditions", "Seeds", "Mean", "Sigma", "Min", "Max",
                       "Unit"], stats), ""]
    if powerup:
        out += ["Power-up at typical from a cold start with RST_N open (powerup bench, "
                f"{sources['powerup']}).", "", "![power-up](datasheet_powerup.png)", ""]
    else:
        out += ["The power-up bench is not in this run.", ""]

    out += [
        "## Test mode",
        "",
        "The test controller runs on VDDL. SDI is shifted MSB first into a 4-bit shift register "
        "on rising SCLK, and a rising SLE copies it into the mode register, so shifting never "
        "changes the mode. SDO gives the shift register's MSB for read-back. RST_N and the "
        "power-on reset clear both registers, and RST_N has an on-chip pull-down, so a missing "
        "VDDL, a reset or an unloaded register all leave the part in normal mode.",
        "",
        table(["Bit", "Name", "Reset", "Function"],
              [("3:2", "reserved", "00", "stored and read back; with bits 1:0 they select the "
                "loop screen (1100) and power-down (1101)"),
               ("1:0", "mode", "00", "mode select, see below")]),
        "",
        "Every one of the 16 codes selects one row of this table. The codes 1100 and 1101 are "
        "the only ones whose reserved bits take effect, so words written for the four modes "
        "alone (0001, 1010 and the like) keep their meaning.",
        "",
        table(["Code 3:0", "Mode", "t1 t2 t3 t4 t5", "S1", "S2", "S3", "S4", "S5", "S6", "Bias"],
              MODES),
        "",
        "S1 connects the inputs to the main DDCC, S2 ties them to VMID, S3 closes the ROFB "
        "loop, S4 holds the Y3 net at VCMREF, S5 connects the ROFB output to TP and S6 joins TP "
        "to the ROFB amplifier's summing node through Rinj. The switch driver is "
        "break-before-make.",
        "",
    ]
    if has_modes:
        out += [f"{caption} Test-mode transient at typical (testmode bench, "
                f"{sources['testmode']}, the controller as its standard-cell netlist): the "
                "register is loaded with modes "
                "1, 2, 3 and 0 in turn, then with power-down (1101) and normal mode (0000). The "
                "mode of each window is read from the switch drives.", "", "![mode changes](datasheet_modes.png)", ""]
    else:
        out += ["The test-mode transient's waveforms are not in this run.", ""]
    out += screen_section(by_name)
    out += powerdown_section(by_name)
    out += gap_section(by_name.get("testmode_cmrr_gap"))
    out += model_section(model, name)
    out += layout_section(core, name, config.parent / "hyddcc_core.toml")
    return "\n".join(out).rstrip() + "\n", images


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from a sign-off run")
    parser.add_argument("run", help="the run's folder, for example build/signoff/hyddcc")
    parser.add_argument("name", help="the commit the run was made on")
    parser.add_argument("core", nargs="?", help="the core's run folder, made on the same "
                        "commit")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "hyddcc.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    text, images = build(args.run, args.name, args.core, args.config)

    out = pathlib.Path(args.out)
    for file_name, data in images.items():
        (out / file_name).write_bytes(data)
    (out / "datasheet.md").write_text(text)
    print(f"datasheet.py: wrote {out / 'datasheet.md'} and {len(images)} plots")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as err:
        sys.exit(f"datasheet.py: {err}")
