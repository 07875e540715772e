"""Post script of the cmrr bench: cmrr_1mhz_db; e_main_1mhz_db and e_red_1mhz_db (X-referred,
F1), k_mid_1mhz with its phase and one_minus_k_pct (F4)."""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

F0 = 1e6


def main():
    run = m.run_dir()
    freq, (acm, xm, xr, y3, mid, y1, y2) = m.read_wrdata(run / "cm_out.txt", 7, 1e3, 1e8, 40)
    freq_d, (ad,) = m.read_wrdata(run / "dm_out.txt", 1, 1e3, 1e8, 40)
    vin = m.value_at(freq, (y1 + y2) / 2, F0)
    vy3 = m.value_at(freq, y3, F0)
    vmid = m.value_at(freq, mid, F0)
    k = vmid / vin
    m.emit({
        "cmrr_1mhz_db": m.cmrr_db(m.value_at(freq_d, ad, F0), m.value_at(freq, acm, F0)),
        "e_main_1mhz_db": float(m.db((m.value_at(freq, xm, F0) - vy3) / vin)),
        "e_red_1mhz_db": float(m.db((m.value_at(freq, xr, F0) - vy3) / vmid)),
        "k_mid_1mhz": float(abs(k)),
        "k_mid_1mhz_deg": math.degrees(float(np.angle(k))),
        "one_minus_k_pct": 100 * float(abs(1 - k)),
    })


if __name__ == "__main__":
    main()
