"""Post script of loop_out: pm_deg of the output stage's loop (Tian probe at fbn)."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
freq, (v_ret, v_fwd) = m.read_wrdata(run / "lo_v.txt", 2)
_, (i_src,) = m.read_wrdata(run / "lo_i.txt", 1)
t = m.tian_loop_gain(v_ret, v_fwd, -i_src)
fc, pm = m.crossover_pm(freq, t)
m.emit("pm_deg", pm)
m.emit("crossover_mhz", fc / 1e6)
m.emit("t_dc", float(abs(t[0])))
