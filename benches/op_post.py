"""Count the operating-point fallbacks in ngspice's log of the op bench.

A fallback is a failed gmin stepping (dynamic, true or spice3), a failed source stepping, or a
transient operating point. Plain Newton and a gmin stepping that completes are ngspice's own
algorithm and count as none. The log must show the operating point's own figures, printed only
after it converged, or the script fails.

ngspice writes its notes to stderr and OSDI's warnings interleave with them, so a line can lose
its start ("OWarning: True gmin stepping failed"). A stage is therefore counted as failed when
its failure is printed, or when it started and never completed."""
import math
import os
import pathlib
import re
import sys

STAGES = ("dynamic gmin stepping", "true gmin stepping", "spice3 gmin stepping",
          "source stepping")
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed|"
                       r"timestep too small|iteration limit reached", re.I)
FINISHED = re.compile(r"^op_out_v = (\S+)", re.M)


class LogError(RuntimeError):
    pass


def count(text, phrase):
    return len(re.findall(re.escape(phrase), text, re.I))


def count_fallbacks(text):
    """Fallbacks in one ngspice log; LogError where the operating point did not finish."""
    if OP_FAILED.search(text):
        raise LogError("the operating point failed")
    done = FINISHED.search(text)
    if done is None:
        raise LogError("the log ends before the operating point's figures")
    try:
        value = float(done.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LogError(f"garbled operating point figure {done.group(1)!r}")
    fallbacks = count(text, "transient op started")
    for stage in STAGES:
        started = count(text, "starting " + stage)
        failed = max(count(text, stage + " failed"), started - count(text, stage + " completed"))
        fallbacks += failed
    return fallbacks


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("op_post.py: SIGNOFF_DIR is not set")
    log = pathlib.Path(folder) / "run.log"
    try:
        fallbacks = count_fallbacks(log.read_text(errors="replace"))
    except (OSError, LogError) as err:
        sys.exit(f"op_post.py: {log}: {err}")
    print(f"fallbacks = {fallbacks}")


if __name__ == "__main__":
    main()
