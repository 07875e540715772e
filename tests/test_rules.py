import math
import os
import sys

import pya
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(pya.DBox(*box))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    return {"Activ": [(x1, y1, x2, y2)], "pSD": [(x1, y1, x2, y2)], "Cont": [(x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b

def test_lu_b_straight_run(tmp_path):
    path = write(tmp_path, merge(tie(-1, 0, 0, 1), {"Activ": [(0.5, 0, 10, 1)]}))
    assert rules.measure(path)["lu_b_max_um"] == pytest.approx(10.0, abs=0.02)


def test_lu_b_diagonal(tmp_path):
    path = write(tmp_path, merge(tie(0, 0, 1, 1), {"Activ": [(4, 5, 6, 9)]}))
    assert rules.measure(path)["lu_b_max_um"] == pytest.approx(math.hypot(5, 8), abs=0.02)


def test_lu_b_nearest_of_two_ties_in_both_orders(tmp_path):
    near, far = tie(11, 0, 12, 1), tie(-30, 0, -29, 1)
    for order in ((near, far), (far, near)):
        path = write(tmp_path, merge(*order, {"Activ": [(0, 0, 10, 1)]}))
        assert rules.measure(path)["lu_b_max_um"] == pytest.approx(11.0, abs=0.02)


def test_lu_b_ignores_nplus_in_a_well(tmp_path):
    shapes = merge(tie(-1, 0, 0, 1), {"Activ": [(0.5, 0, 3, 1), (50, 0, 60, 1)], "NWell": [(49, -1, 61, 2)]})
    assert rules.measure(write(tmp_path, shapes))["lu_b_max_um"] == pytest.approx(3.0, abs=0.02)


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    bare = {"Activ": [(11, 0, 12, 1)], "pSD": [(11, 0, 12, 1)]}
    shapes = merge(tie(-30, 0, -29, 1), bare, {"Activ": [(0, 0, 10, 1)]})
    assert rules.measure(write(tmp_path, shapes))["lu_b_max_um"] == pytest.approx(39.0, abs=0.02)


def test_lu_b_broken_rule_is_reported(tmp_path):
    path = write(tmp_path, merge(tie(-1, 0, 0, 1), {"Activ": [(0.5, 0, 25, 1)]}))
    assert rules.measure(path)["lu_b_max_um"] > rules.LU_B_UM


def test_lu_b_without_ties_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.measure(write(tmp_path, {"Activ": [(0, 0, 10, 1)]}))


def test_lu_b_without_nplus_is_zero(tmp_path):
    figures = rules.measure(write(tmp_path, tie(0, 0, 1, 1)))
    assert figures["lu_b_max_um"] == 0.0
    assert figures["lu_b_nplus_um2"] == 0.0


def test_lu_b_without_nplus_or_ties_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.measure(write(tmp_path, {"Metal1": [(0, 0, 10, 1)]}))


# wide-metal spacing

def base(tmp_path, extra):
    return write(tmp_path, merge(tie(-1, 0, 0, 1), {"Activ": [(0.5, 0, 2, 1)]}, extra))


def test_wide_metal1_violation(tmp_path):
    figures = rules.measure(base(tmp_path, {"Metal1": [(0, 10, 5, 10.5), (0, 10.7, 5, 10.86)]}))
    assert figures["wide_m1_violations"] == 1
    assert figures["wide_m1_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["wide_metal_violations"] == 1


def test_wide_metal1_clear(tmp_path):
    figures = rules.measure(base(tmp_path, {"Metal1": [(0, 10, 5, 10.5), (0, 10.73, 5, 10.89)]}))
    assert figures["wide_m1_violations"] == 0
    assert figures["wide_m1_margin_um"] == pytest.approx(0.01, abs=1e-6)


def test_wide_metal1_at_exactly_the_width_is_not_wide(tmp_path):
    figures = rules.measure(base(tmp_path, {"Metal1": [(0, 10, 5, 10.3), (0, 10.5, 5, 10.66)]}))
    assert figures["wide_m1_violations"] == 0
    assert "wide_m1_margin_um" not in figures


def test_wide_metal1_short_run_is_exempt(tmp_path):
    figures = rules.measure(base(tmp_path, {"Metal1": [(0, 10, 5, 10.5), (0, 10.7, 0.9, 10.86)]}))
    assert figures["wide_m1_violations"] == 0


def test_wide_metal3_both_orders(tmp_path):
    wide, narrow = (0, 10, 5, 10.4), (0, 10.62, 5, 10.82)
    for boxes in ([wide, narrow], [narrow, wide]):
        figures = rules.measure(base(tmp_path, {"Metal3": boxes}))
        assert figures["wide_m2_m5_violations"] == 1
        assert figures["wide_m2_m5_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_metal4_ten_micron_rule(tmp_path):
    figures = rules.measure(base(tmp_path, {"Metal4": [(0, 10, 20, 22), (0, 22.5, 20, 22.8)]}))
    assert figures["wide_m2_m5_10um_violations"] == 1
    assert figures["wide_m2_m5_10um_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["wide_m2_m5_violations"] == 0


def test_wide_topmetal2(tmp_path):
    figures = rules.measure(base(tmp_path, {"TopMetal2": [(0, 10, 60, 16), (0, 20, 60, 22)]}))
    assert figures["wide_tm2_violations"] == 1
    assert figures["wide_tm2_margin_um"] == pytest.approx(-1.0, abs=1e-6)


# missing or garbled input

def test_missing_gds_fails(tmp_path):
    assert rules.main(str(tmp_path / "absent.gds")) != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert rules.main(str(path)) != 0


def test_truncated_gds_fails(tmp_path):
    path = base(tmp_path, {"Metal1": [(0, 10, 5, 10.5)]})
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[: len(data) // 2])
    assert rules.main(path) != 0


def test_netlist_of_another_cell_fails(tmp_path):
    path = base(tmp_path, {})
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    assert rules.main(path, str(netlist)) != 0
    netlist.write_text(".subckt case a b\n.ends case\n")
    assert rules.main(path, str(netlist)) == 0
