import os
import sys

import pya
import pytest
from scipy.special import ellipk

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import series_metal  # noqa: E402


def region(*boxes):
    return pya.Region([pya.Box(*[round(v * 1000) for v in box]) for box in boxes])


def squares(metal, source, sink):
    return series_metal.squares(region(*metal), region(source), region(sink), 0.001)


# the solver

def test_strip_between_its_ends():
    assert squares([(0, 0, 30, 10)], (0, 0, 0.2, 10), (29.8, 0, 30, 10)) == pytest.approx(2.96, rel=1e-3)


def test_collinear_bars_in_a_wide_sheet():
    length, gap = 2.0, 0.5
    bars = (-gap / 2 - length, -0.01, -gap / 2, 0.01), (gap / 2, -0.01, gap / 2 + length, 0.01)
    k = gap / (gap + 2 * length)
    expected = ellipk(k ** 2) / ellipk(1 - k ** 2)
    assert squares([(-40, -40, 40, 40)], *bars) == pytest.approx(expected, rel=0.03)


def test_port_on_the_bar_reads_zero():
    assert squares([(0, 0, 4, 1)], (0.1, 0.4, 3.9, 0.6), (1.9, 0.45, 2.1, 0.55)) == 0.0


def test_electrode_off_the_metal_fails():
    with pytest.raises(series_metal.LayoutError):
        squares([(0, 0, 4, 1)], (0.1, 0.4, 3.9, 0.6), (10, 0, 11, 1))


# the strings

def write(tmp_path, units, metal, labels):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    head = layout.create_cell("rppd")
    contact = layout.layer(*series_metal.CONT)
    metal_layer = layout.layer(*series_metal.METAL1)
    text = layout.layer(*series_metal.METAL1_TEXT)
    for y in (-0.36, 7.67):
        head.shapes(contact).insert(pya.DBox(0.07, y, 1.93, y + 0.16))
        head.shapes(metal_layer).insert(pya.DBox(0.02, y - 0.07, 1.98, y + 0.23))
    for x in units:
        top.insert(pya.DCellInstArray(head.cell_index(), pya.DTrans(x, 0)))
    for box in metal:
        top.shapes(metal_layer).insert(pya.DBox(*box))
    for name, x, y in labels:
        top.shapes(text).insert(pya.DText(name, pya.DTrans(x, y)))
    path = str(tmp_path / "case.gds")
    layout.write(path)
    return path


def network(path):
    return series_metal.Network(*series_metal.read(path))


TWO_UNITS = dict(units=[0, 2.36], metal=[(0.02, 7.47, 4.34, 9.0)],
                 labels=[("zm", 1.0, -0.28), ("vcmref", 3.36, -0.28)])


def test_two_units_and_a_link(tmp_path):
    steps, units = network(write(tmp_path, **TWO_UNITS)).string("zm")
    assert units == 2
    assert [kind for kind, *_ in steps] == ["zm", "link", "vcmref"]


def test_shorted_dummy_on_a_link_carries_nothing(tmp_path):
    case = dict(TWO_UNITS, units=[0, 2.36, 4.72], metal=[(0.02, 7.47, 6.70, 9.0), (4.74, -0.43, 6.70, 7.9)])
    steps, units = network(write(tmp_path, **case)).string("zm")
    assert units == 2


def test_open_link_fails(tmp_path):
    path = write(tmp_path, **dict(TWO_UNITS, metal=[]))
    with pytest.raises(series_metal.LayoutError):
        network(path).string("zm")


def test_missing_label_fails(tmp_path):
    path = write(tmp_path, **dict(TWO_UNITS, labels=[("zm", 1.0, -0.28)]))
    with pytest.raises(series_metal.LayoutError):
        network(path).string("zm")


def test_missing_file_fails(tmp_path):
    assert series_metal.main(str(tmp_path / "none.gds")) == 1


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert series_metal.main(str(path)) == 1
