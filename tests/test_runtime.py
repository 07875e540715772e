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
