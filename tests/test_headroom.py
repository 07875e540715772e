import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import headroom  # noqa: E402

NETLIST = """.subckt hyddcc_core inp inn pdb vdd vss
X0 a pb vdd vdd sg13_hv_pmos w=10u l=1u
X1 vss vss vss vss sg13_hv_nmos w=30u l=1.5u
X2 a pdb vdd vdd sg13_hv_pmos w=4u l=1u
XD y1 y2 pdb vdd vss half
.ends
.subckt half p n pdb vdd vss
XM1 p n vss vss sg13_hv_nmos w=1u
+ l=1u
.ends
"""


def test_devices_flattened_with_top_nets():
    subs = headroom.subcircuits(NETLIST)
    found = dict(headroom.saturated(subs, "hyddcc_core", "xdut.xamp.xcore",
                                    {p: p for p in subs["hyddcc_core"][0]}))
    assert found["n.xdut.xamp.xcore.x0.nsg13_hv_pmos"] == ["xdut.xamp.xcore.a", "xdut.xamp.xcore.pb",
                                                          "vdd", "vdd"]
    assert found["n.xdut.xamp.xcore.xd.xm1.nsg13_hv_nmos"] == ["xdut.xamp.xcore.y1", "xdut.xamp.xcore.y2",
                                                              "vss", "vss"]
    assert len(found) == 4


def test_missing_block_fails():
    subs = headroom.subcircuits(NETLIST)
    try:
        headroom.saturated(subs, "hyddcc_bias", "xdut.xamp.xbias", {})
    except headroom.m.MeasureError:
        return
    raise AssertionError("a missing block must fail")
