"""Post script of the mismatch bench, one seed: cmrr_10khz_db, offset_mv (F2), and the second
figures e_main and e_red at 10 kHz and 1 MHz (dB, X-referred, F1), dIz of each DDCC (nA)."""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
op = {}
for name in ("op_vos_out_v", "op_ixm", "op_izm", "op_ixr", "op_izr"):
    hit = re.search(rf"^{name}: (\S+)\s*$", log, re.M)
    if not hit:
        raise m.MeasureError(f"{name} is missing from run.log")
    op[name] = float(hit.group(1))

freq, (acm, xm, xr, y3, mid, y1, y2) = m.read_wrdata(run / "mm_cm.txt", 7)
freq_d, (ad,) = m.read_wrdata(run / "mm_dm.txt", 1)
ad10 = m.value_at(freq_d, ad, 1e4)
m.emit("cmrr_10khz_db", m.cmrr_db(ad10, m.value_at(freq, acm, 1e4)))
vos = m.input_referred_mv(op["op_vos_out_v"], 0.0, abs(ad10))
m.emit("offset_mv", abs(vos))  # the row judges the magnitude
m.emit("offset_signed_mv", vos)
for f0, tag in ((1e4, "10khz"), (1e6, "1mhz")):
    vin = m.value_at(freq, (y1 + y2) / 2, f0)
    vy3 = m.value_at(freq, y3, f0)
    m.emit(f"e_main_{tag}_db", float(m.db((m.value_at(freq, xm, f0) - vy3) / vin)))
    m.emit(f"e_red_{tag}_db", float(m.db((m.value_at(freq, xr, f0) - vy3)
                                         / m.value_at(freq, mid, f0))))
# dIz = Iz - alpha Ix at zero input; Ix is the offset's small X current, so alpha Ix is taken
# as Ix (within 5 % of a term that is itself small). Currents are read across the nominal
# resistors, so they also carry the resistors' mismatch (1.5 % over sqrt(W L)).
m.emit("diz_main_na", 1e9 * (op["op_izm"] - op["op_ixm"]))
m.emit("diz_red_na", 1e9 * (op["op_izr"] - op["op_ixr"]))
