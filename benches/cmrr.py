"""Post script of the cmrr bench: cmrr_1mhz_db and the second figures e_main_1mhz, e_red_1mhz
(dB, X-referred, F1) and k_mid_1mhz (|V(mid)/Vcm| and its phase, F4)."""
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
freq, (acm, xm, xr, y3, mid, y1, y2) = m.read_wrdata(run / "cm_out.txt", 7)
freq_d, (ad,) = m.read_wrdata(run / "dm_out.txt", 1)
f0 = 1e6
m.emit("cmrr_1mhz_db", m.cmrr_db(m.value_at(freq_d, ad, f0), m.value_at(freq, acm, f0)))
vin = m.value_at(freq, (y1 + y2) / 2, f0)
e_main = (m.value_at(freq, xm, f0) - m.value_at(freq, y3, f0)) / vin
vmid = m.value_at(freq, mid, f0)
e_red = (m.value_at(freq, xr, f0) - m.value_at(freq, y3, f0)) / vmid
k = vmid / vin
m.emit("e_main_1mhz_db", float(m.db(e_main)))
m.emit("e_red_1mhz_db", float(m.db(e_red)))
m.emit("k_mid_1mhz", float(abs(k)))
m.emit("k_mid_1mhz_deg", math.degrees(float(np.angle(k))))
m.emit("one_minus_k_pct", 100 * float(abs(1 - k)))
