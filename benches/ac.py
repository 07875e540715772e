"""Post script of the ac bench (gain at 10 kHz, -3 dB bandwidth) and, with the argument alpha,
of the alpha bench (F5). Reads ac_out.txt (v(out)) or alpha_out.txt (i(vaz), i(vax)) that the
deck wrote in $SIGNOFF_DIR; the differential input is 1 V AC."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
if sys.argv[1:] != ["alpha"]:
    freq, (vout,) = m.read_wrdata(run / "ac_out.txt", 1)
    g10k = m.value_at(freq, vout, 1e4)
    m.emit("gain_db", float(m.db(g10k)))
    m.emit("bw_mhz", m.f_3db(freq, vout, f_ref=1e4) / 1e6)
    sys.exit(0)
freq, (iz, ix) = m.read_wrdata(run / "alpha_out.txt", 2)
# The 0 V sources read the current flowing into their + pin: out of X's R1 branch (VAX from X
# to R1) it is the X current, at VAZ (Z to VCMREF) the Z current. alpha = Iz/Ix at 10 kHz.
iz10, ix10 = m.value_at(freq, iz, 1e4), m.value_at(freq, ix, 1e4)
m.emit("alpha", float(np.real(iz10 / ix10)))
m.emit("alpha_r1_vd", float(np.real(iz10) * 1e3))
