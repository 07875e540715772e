"""Post script of the mismatch bench, one seed: cmrr_10khz_db, cmrr_1mhz_db, offset_mv (F2),
e_main and e_red at 10 kHz and 1 MHz (dB, X-referred, F1), dIz of each DDCC (nA)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

OP_NAMES = ("op_vos_out_v", "op_ixm", "op_izm", "op_ixr", "op_izr", "op_r2", "op_rin")


def main():
    run = m.run_dir()
    log = run / "run.log"
    if not log.is_file():
        raise m.MeasureError(f"{log} is missing")
    op = m.log_values(log.read_text(), OP_NAMES)
    # a resistor read far from its drawn value means the wrong device or a stale vector
    for name, nominal in (("op_r2", 17.0e3), ("op_rin", 60e3)):
        if not 0.7 * nominal < op[name] < 1.3 * nominal:
            raise m.MeasureError(f"{name} = {op[name]:g} Ohm, not near {nominal:g}")

    freq, (acm, xm, xr, y3, mid, y1, y2) = m.read_wrdata(run / "mm_cm.txt", 7, 1e3, 1e7, 20)
    freq_d, (ad,) = m.read_wrdata(run / "mm_dm.txt", 1, 1e3, 1e7, 20)
    ad10 = m.value_at(freq_d, ad, 1e4)
    figures = {"cmrr_10khz_db": m.cmrr_db(ad10, m.value_at(freq, acm, 1e4)),
               "cmrr_1mhz_db": m.cmrr_db(m.value_at(freq_d, ad, 1e6), m.value_at(freq, acm, 1e6))}
    figures.update(m.offset_figures(op["op_vos_out_v"], 0.0, float(abs(ad10))))
    for f0, tag in ((1e4, "10khz"), (1e6, "1mhz")):
        vin = m.value_at(freq, (y1 + y2) / 2, f0)
        vy3 = m.value_at(freq, y3, f0)
        figures[f"e_main_{tag}_db"] = float(m.db((m.value_at(freq, xm, f0) - vy3) / vin))
        figures[f"e_red_{tag}_db"] = float(m.db((m.value_at(freq, xr, f0) - vy3)
                                                / m.value_at(freq, mid, f0)))
    # dIz = Iz - alpha Ix at zero input; Ix is the offset's small X current, so alpha Ix is
    # taken as Ix (within 5 % of a term that is itself small)
    figures["diz_main_na"] = 1e9 * (op["op_izm"] - op["op_ixm"])
    figures["diz_red_na"] = 1e9 * (op["op_izr"] - op["op_ixr"])
    m.emit(figures)


if __name__ == "__main__":
    main()
