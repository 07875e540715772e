import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import runtime  # noqa: E402

CELLS = """* two inverters and a resistor
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMN y a vss vss sg13_hv_nmos
+ w=1u l=0.45u ng=1
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
XR y vss vss rppd w=1u l=10u b=0
.ends pair
"""


def write_run(folder, deck, start, end):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_devices_through_subcircuits(tmp_path):
    write_run(tmp_path / "r", ".include cells.spice\nXd a y vdd 0 pair\nXc a 0 cap_cmim w=1u l=1u\n",
              0, 60)
    assert runtime.deck_devices(tmp_path / "r") == 6


def test_table_shares_the_aim(tmp_path):
    run = tmp_path / "run"
    write_run(run / "spec" / "ac" / "typical", ".include cells.spice\nXd a y vdd 0 pair\n.ac dec 1 1 10\n",
              0, 60)
    write_run(run / "spec" / "tran" / "typical", ".include cells.spice\nXd a y vdd 0 pair\n.tran 1n 1u\n",
              0, 600)
    rows = runtime.benches(run)
    assert [(r[0], r[1], r[2], r[3]) for r in rows] == [("ac", 1, 5, 1.0), ("tran", 1, 5, 20.0)]
    assert rows[0][4] == pytest.approx(1.0)
    text = runtime.table(rows)
    assert "| ac | 1 | 5 | 1.0 | 11.4 | yes |" in text
    assert "| tran | 1 | 5 | 10.0 | 228.6 | yes |" in text
    assert "| all | | | 11.0 | 240 | yes |" in text


def test_run_without_benches_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtime.RunFolderError):
        runtime.benches(tmp_path)
    assert runtime.main(["runtime.py", str(tmp_path)]) == 1


def write_config(path, patience=2):
    path.write_text(f'include = "{path.parent / "limits.toml"}"\npatience = {patience}\n'
                    '[[bench]]\nname = "ac"\ndeck = "a.sp"\n'
                    '[[bench]]\nname = "tran"\ndeck = "t.sp"\nminutes = 8\n')
    (path.parent / "limits.toml").write_text('kind = "analog"\n')


def test_timeouts_from_minutes_and_patience(tmp_path):
    write_config(tmp_path / "c.toml")
    assert runtime.timeouts(tmp_path / "c.toml") == {"ac": 60.0, "tran": 16.0}


def test_check_fails_over_half_the_timeout(tmp_path, capsys):
    run = tmp_path / "run"
    write_run(run / "spec" / "ac" / "typical", ".include cells.spice\nXd a y vdd 0 pair\n.ac dec 1 1 10\n",
              0, 60)
    write_run(run / "spec" / "tran" / "typical", ".include cells.spice\nXd a y vdd 0 pair\n.tran 1n 1u\n",
              0, 300)
    write_run(run / "spec" / "tran" / "slow", ".include cells.spice\nXd a y vdd 0 pair\n.tran 1n 1u\n",
              0, 540)
    write_config(tmp_path / "c.toml")
    assert runtime.main(["runtime.py", "--check", str(run), str(tmp_path / "c.toml")]) == 1
    out = capsys.readouterr().out
    assert "| ac | 1.0 | 60 | yes |" in out
    assert "| tran | 9.0 | 16 | no |" in out
    assert "| bench | runs |" not in out
    write_config(tmp_path / "c.toml", patience=3)
    assert runtime.main(["runtime.py", "--check", str(run), str(tmp_path / "c.toml")]) == 0


def test_bench_missing_from_the_configuration_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run / "spec" / "noise" / "typical", ".include cells.spice\nXd a y vdd 0 pair\n.noise v(y) v1 dec 1 1 10\n",
              0, 60)
    write_config(tmp_path / "c.toml")
    assert runtime.main(["runtime.py", "--check", str(run), str(tmp_path / "c.toml")]) == 1
