#!/usr/bin/env python3
"""Run time of each bench of a sign-off run, against a budget from its device count and against
its time-out.

    python3 benches/runtime.py build/signoff/hyddcc
    python3 benches/runtime.py --check build/signoff/hyddcc signoff/hyddcc.toml

Each run folder under spec/BENCH/ holds the deck signoff wrote (run.sp) and the cells it
includes; a run's time is from run.sp's write to the last file written in its folder, on one
core. Devices are the kit's primitives (MOS, rppd, rhigh, cap_cmim) reached from the deck's
top level through its subcircuits. The budget shares the whole CI's aim, 30 minutes on 8 cores
(240 core-minutes), among the benches in proportion to devices x runs x weight, the weight 20
for a deck with a transient and 1 for one without. A bench without decks (a command bench
without run.sp, such as the flow) is listed with its time and no budget.

Given the configuration, a second table sets each bench's slowest run beside its time-out: the
bench's minutes (signoff's default 30) times the configuration's patience. --check prints that
table alone and exits 1 where a run took more than half of its time-out, so that a machine half
as fast under the same load would still finish every run.
"""
import pathlib
import re
import sys
import tomllib

AIM_CORE_MINUTES = 240.0
DEFAULT_MINUTES = 30.0
TRANSIENT_WEIGHT = 20.0
PRIMITIVE = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil|cap_cmim)$", re.I)


class RunFolderError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def parse(lines):
    """Subcircuit bodies by name (lower case) and the top level's lines."""
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current].append(line)
        else:
            top.append(line)
    return subckts, top


def instance_type(line):
    """The subcircuit or model an X line calls: the last word that is not a parameter."""
    words = [w for w in line.split()[1:] if "=" not in w]
    return words[-1].lower() if words else ""


def count_devices(subckts, lines, memo, depth=0):
    if depth > 50:
        raise RunFolderError("subcircuits nest deeper than 50")
    total = 0
    for line in lines:
        if not line[0] in "xX":
            continue
        kind = instance_type(line)
        if PRIMITIVE.match(kind):
            total += 1
        elif kind in subckts:
            if kind not in memo:
                memo[kind] = count_devices(subckts, subckts[kind], memo, depth + 1)
            total += memo[kind]
    return total


def deck_devices(folder):
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            text += path.read_text(errors="replace") + "\n"
    subckts, top = parse(logical_lines(text))
    return count_devices(subckts, top, {})


def has_transient(folder):
    text = (folder / "run.sp").read_text(errors="replace").lower()
    return re.search(r"^\s*(\.tran\b|tran\s)", text, re.M) is not None


def run_minutes(folder):
    start = (folder / "run.sp").stat().st_mtime
    end = max(p.stat().st_mtime for p in folder.iterdir() if p.is_file())
    return max(end - start, 0.0) / 60.0


def command_minutes(folder):
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return (max(times) - min(times)) / 60.0 if times else 0.0


def benches(run):
    spec = pathlib.Path(run) / "spec"
    if not spec.is_dir():
        raise RunFolderError(f"{spec} is not a folder")
    out = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        folders = sorted(p for p in bench.iterdir() if p.is_dir())
        decks = [f for f in folders if (f / "run.sp").is_file()]
        if decks:
            devices = max(deck_devices(f) for f in decks)
            weight = TRANSIENT_WEIGHT if any(has_transient(f) for f in decks) else 1.0
            times = [run_minutes(f) for f in decks]
            out.append((bench.name, len(decks), devices, weight, sum(times), max(times)))
        elif folders:
            times = [command_minutes(f) for f in folders]
            out.append((bench.name, len(folders), None, None, sum(times), max(times)))
    if not out:
        raise RunFolderError(f"no bench folders under {spec}")
    return out


def table(rows):
    shares = {name: runs * devices * weight for name, runs, devices, weight, _, _ in rows
              if devices is not None}
    whole = sum(shares.values())
    if whole <= 0:
        raise RunFolderError("no deck with devices in the run")
    lines = ["| bench | runs | devices a run | core-minutes | budget | within |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for name, runs, devices, weight, minutes, _ in rows:
        total += minutes
        if devices is None:
            lines.append(f"| {name} | {runs} | command | {minutes:.1f} | none | |")
            continue
        budget = AIM_CORE_MINUTES * shares[name] / whole
        within = "yes" if minutes <= budget else "no"
        lines.append(f"| {name} | {runs} | {devices} | {minutes:.1f} | {budget:.1f} | {within} |")
    lines.append(f"| all | | | {total:.1f} | {AIM_CORE_MINUTES:.0f} | "
                 f"{'yes' if total <= AIM_CORE_MINUTES else 'no'} |")
    return "\n".join(lines)


def read_config(path, seen=None):
    """Each bench's time-out in minutes, and the patience, from a configuration and its includes."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise RunFolderError(f"{path} is included twice")
    seen.add(path.resolve())
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    minutes, patience = {}, config.get("patience")
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more, more_patience = read_config(include, seen)
        minutes.update(more)
        patience = patience if patience is not None else more_patience
    for bench in config.get("bench", []):
        minutes[bench["name"]] = float(bench.get("minutes", DEFAULT_MINUTES))
    return minutes, patience


def timeouts(path):
    minutes, patience = read_config(path)
    patience = 1.0 if patience is None else float(patience)
    if patience <= 0:
        raise RunFolderError(f"patience {patience} in {path}")
    return {name: value * patience for name, value in minutes.items()}


def timeout_table(rows, limits):
    """Each bench's slowest run against its time-out; returns the text and the benches whose
    slowest run took more than half of it."""
    lines = ["| bench | slowest run, minutes | time-out, minutes | within half |",
             "|---|---|---|---|"]
    over = []
    for name, _, _, _, _, slowest in rows:
        if name not in limits:
            raise RunFolderError(f"bench {name} of the run is not in the configuration")
        within = slowest <= limits[name] / 2
        if not within:
            over.append(name)
        lines.append(f"| {name} | {slowest:.1f} | {limits[name]:.0f} | {'yes' if within else 'no'} |")
    return "\n".join(lines), over


def main(argv):
    args = argv[1:]
    check = "--check" in args
    args = [a for a in args if a != "--check"]
    if len(args) not in (1, 2) or (check and len(args) != 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = benches(args[0])
        if not check:
            print(table(rows))
        over = []
        if len(args) == 2:
            text, over = timeout_table(rows, timeouts(args[1]))
            print(text if check else "\n" + text)
    except (RunFolderError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"runtime.py: {error}", file=sys.stderr)
        return 1
    if over:
        print(f"runtime.py: slowest run over half its time-out in {', '.join(over)}",
              file=sys.stderr)
        return 1 if check else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
