"""Tests of the op bench's post script on ngspice 45 logs.

op_clean, op_transient and op_failed are excerpts of real runs of the op deck (the last two
with a weaker level-shifter load, and the analog level alone for op_transient); op_gmin is the
clean excerpt with ngspice's own lines for a failed dynamic gmin stepping put in."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import op_post  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, want", [("op_clean.log", 0), ("op_gmin.log", 1),
                                        ("op_transient.log", 4)])
def test_known_counts(name, want):
    assert op_post.count_fallbacks(case(name)) == want


def test_clean_log_prints_zero(tmp_path):
    done = run_post(tmp_path, case("op_clean.log"))
    assert done.returncode == 0
    assert done.stdout.strip() == "fallbacks = 0"


def test_transient_log_prints_its_count(tmp_path):
    done = run_post(tmp_path, case("op_transient.log"))
    assert done.returncode == 0
    assert done.stdout.strip() == "fallbacks = 4"


def test_lost_failure_line_still_counts():
    # true gmin started and neither completed nor printed its failure: source stepping took over
    text = case("op_clean.log").replace(
        "Note: Dynamic gmin stepping completed\n",
        "Note: Dynamic gmin stepping completed\nNote: Starting true gmin stepping\n"
        "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert op_post.count_fallbacks(text) == 1


@pytest.mark.parametrize("name", ["op_truncated.log", "op_failed.log"])
def test_unfinished_log_fails(tmp_path, name):
    done = run_post(tmp_path, case(name))
    assert done.returncode != 0
    assert "fallbacks" not in done.stdout


def test_garbled_figure_fails(tmp_path):
    done = run_post(tmp_path, case("op_clean.log").replace("op_out_v = 1.65336", "op_out_v = nan"))
    assert done.returncode != 0
    assert "fallbacks" not in done.stdout


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "fallbacks" not in done.stdout


def test_missing_signoff_dir_fails(tmp_path):
    (tmp_path / "run.log").write_text(case("op_clean.log"))
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], env=env,
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "fallbacks" not in done.stdout
