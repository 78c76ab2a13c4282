# ==============================================================================
# test_review.py   noise split, crossing tables and mismatch groups
# ==============================================================================

import pytest

from gurna.crossings import CrossingsError, crossings, rst
from gurna.mismatch import MismatchError, devices, group
from gurna.review import ReviewError, split, split_table

# ------------------------------------------------------------------------------
# Noise split
# ------------------------------------------------------------------------------

NOISE = """onoise_total = 1.000000e-08
onoise_total.m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8 = 4.0e-09
onoise_total.m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = 1.0e-09
onoise_total.m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 3.0e-09
onoise_total.m.xdut.xchannel.xcore.xm5.msky130_fd_pr__pfet_01v8.id = 2.0e-09
onoise_total_r.xdut.xchannel.xcmfb.xr1.rbody = 5.0e-10
onoise_total_r.xdut.xchannel.xcmfb.xr1.rbody_thermal = 5.0e-10
onoise_total_r.xdut.xchannel.xcmfb.xr1.rbody_1overf = 0.0e+00
onoise_total.m.xsamplers.xsample_p.xswitch.msky130_fd_pr__nfet_01v8.id = 1.0e-10
"""


def test_split_shares():
    shares = split(NOISE)
    assert shares[("pair", "thermal")] == pytest.approx(0.3)
    assert shares[("pair", "flicker")] == pytest.approx(0.1)
    assert shares[("loads", "thermal")] == pytest.approx(0.2)
    assert shares[("averaging", "thermal")] == pytest.approx(0.05)
    assert shares[("bench", "thermal")] == pytest.approx(0.01)


def test_split_table_orders_by_share():
    text = split_table({"tt": {("loads", "thermal"): 0.2, ("pair", "thermal"): 0.5},
                        "slow_hot": {("pair", "thermal"): 0.4, ("loads", "thermal"): 0.3}})
    lines = text.splitlines()
    assert lines[2].startswith("| pair | 50.0 %") and lines[3].startswith("| loads | 20.0 %")


def test_split_without_total():
    with pytest.raises(ReviewError, match="no total"):
        split(NOISE.replace("onoise_total = 1.000000e-08\n", ""))


def test_split_garbled_value():
    with pytest.raises(ReviewError, match="reads"):
        split(NOISE.replace("= 2.0e-09", "= 2.0e-09x"))


def test_split_unknown_device():
    with pytest.raises(ReviewError, match="names no device"):
        split("onoise_total = 1e-9\nonoise_total.m.xdut.mystery = 1e-10\n")


# ------------------------------------------------------------------------------
# Crossing tables
# ------------------------------------------------------------------------------

SPECS = [{"name": "gain_high_typical", "figure": "ac.gain_high_db", "min": 16, "max": 20, "unit": "dB",
          "corners": ["tt"]},
         {"name": "gain_high", "figure": "ac.gain_high_db", "min": 16, "max": 20, "unit": "dB"},
         {"name": "hd2_low", "figure": "hd2.low_dbc", "max": -40, "unit": "dBc"}]


@pytest.mark.parametrize("samples", [[(-52.0, "schematic"), (-39.5, "schematic")],
                                     [(-39.5, "schematic"), (-52.0, "schematic")]])
def test_crossing_rows(samples):
    found = {"gain_high": {"cold": [(16.58, "schematic")]},
             "gain_high_typical": {"cold": [(16.58, "schematic")]},
             "hd2_low": {"cold": samples, "hot": [(-45.0, "schematic")]}}
    text = rst(SPECS, found, ["cold", "hot"], "abc1234", extracted=["gurna_core"])
    assert "at commit abc1234, with every cell extracted" in text
    assert "     - gain_high\n     - ≥ 16 and ≤ 20 dB\n     - 16.58\n     - met" in text
    assert "gain_high_typical" not in text
    assert "   * - cold\n     - hd2_low\n     - ≤ -40 dBc\n     - -39.5\n     - missed" in text
    assert "   * - hot\n     - hd2_low\n     - ≤ -40 dBc\n     - -45\n     - met" in text


def test_crossing_corners(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "cold"\n[[corner]]\nname = "hot"\n')
    assert crossings(path) == ["cold", "hot"]
    path.write_text('include = "signoff/gurna.toml"\n')
    with pytest.raises(CrossingsError, match="no crossing corners"):
        crossings(path)


# ------------------------------------------------------------------------------
# Mismatch groups
# ------------------------------------------------------------------------------

DECK = """* deck
.subckt inner a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad='int((nf+1)/2) * W/nf * 0.29'
XR1 a b 0 sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt outer a b
xcore a b inner
.ends
xdut a b outer
xother a b inner
.control
op
.endc
"""


def test_devices_walk_the_hierarchy():
    found = devices(DECK)
    vectors = [vector for _, vector, _ in found]
    assert "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[delvto]" in vectors
    assert "@r.xother.xr1.rbody[resistance]" in vectors and "@r.xother.xr1.rhead[resistance]" in vectors
    assert len(found) == 6


def test_devices_extracted_resistor():
    found = devices("* deck\nxdut a b 0 sky130_fd_pr__res_high_po_0p35 l=10\n.control\nop\n.endc\n")
    assert [vector for _, vector, _ in found] == ["@r.xdut.x0.rbody[resistance]", "@r.xdut.x0.rhead[resistance]"]
    assert found[0][2] == ["a", "b", "0"]


def test_devices_none():
    with pytest.raises(MismatchError, match="no kit transistor"):
        devices("* deck\nr1 a 0 1k\n.control\nop\n.endc\n")


def test_groups():
    assert group(["xdut", "xchannel", "xcore", "xm2"]) == "pair"
    assert group(["xdut", "xchannel", "xcore", "xmk"]) == "sink"
    assert group(["xdut", "xchannel", "xcore", "xr3"]) == "gate networks"
    assert group(["xdut", "xchannel", "xcmfb", "xr2"]) == "averaging"
    assert group(["xsamplers", "xclock", "xn1"]) == "bench"


def test_groups_of_extracted_devices():
    core = ["xdut", "xchannel", "xcore", "x17"]
    assert group(core, ["outn", "g1", "junction", "vss"]) == "pair"
    assert group(core, ["vss", "g2", "vss", "vss"]) == "gate networks"
    assert group(core, ["source", "vsink", "vss", "vss"]) == "sink"
    assert group(core, ["vss", "vsink", "vss", "vss"]) == "gate networks"
    assert group(core, ["outp", "vload", "vdd", "vdd"]) == "loads"
    assert group(core, ["junction", "in", "source", "source"]) == "follower"
    assert group(["xdut", "xchannel", "xcmfb", "x9"], ["outn", "net_1", "vss"]) == "averaging"
    assert group(["xdut", "xchannel", "xcmfb", "x4"], ["reference", "vcm", "vss"]) == "cmfb amplifier"
