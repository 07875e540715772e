"""Post script of the ac bench (gain_db at 10 kHz, bw_mhz) and, with the argument alpha, of the
alpha bench (alpha, alpha_r1_vd). The differential input is 1 V AC."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402


def gain(run):
    freq, (vout,) = m.read_wrdata(run / "ac_out.txt", 1, 1e3, 1e9, 40)
    return {
        "gain_db": float(m.db(m.value_at(freq, vout, 1e4))),
        "bw_mhz": m.f_3db(freq, vout, f_ref=1e4) / 1e6,
    }


def alpha(run):
    freq, (iz, ix) = m.read_wrdata(run / "alpha_out.txt", 2, 1e3, 1e7, 20)
    # Each 0 V source reads the current into its + pin: VAX sits between X and R1, VAZ between
    # Z and VCMREF.
    iz10, ix10 = m.value_at(freq, iz, 1e4), m.value_at(freq, ix, 1e4)
    return {"alpha": float(np.real(iz10 / ix10)), "alpha_r1_vd": float(np.real(iz10) * 1e3)}


def main(args):
    run = m.run_dir()
    if args == []:
        m.emit(gain(run))
    elif args == ["alpha"]:
        m.emit(alpha(run))
    else:
        raise SystemExit(f"usage: ac.py [alpha], not {args}")


if __name__ == "__main__":
    main(sys.argv[1:])
