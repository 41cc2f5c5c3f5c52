# -----------------------------------------------------------------------------
#  test_rails.py    Column rails split by tile
# -----------------------------------------------------------------------------

import pathlib

import pytest

from loirx import netlist, rails
from loirx.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "rails"


def column_text():
    return (CASES / "column_flat.spice").read_text()


def flat_resistances(value=1.0):
    return {rail: [value] * rails.PIXELS for rail in rails.RAILS}


# Geometry

def test_rail_resistance_from_width_and_length():
    table = rails.rail_resistances([80.0, 40.0], {"vss": (1.2, "metal4"),
                                                 "pcom": (17.2, "metal5")})
    assert table["vss"] == pytest.approx([0.047 * 80 / 1.2, 0.047 * 40 / 1.2])
    assert table["vss"][0] == pytest.approx(3.1333, abs=1e-4)
    assert table["pcom"][0] == pytest.approx(0.1349, abs=1e-4)


def test_half_the_width_doubles_the_resistance():
    wide = rails.rail_resistances([80.0], {"vdd": (1.2, "metal4")})["vdd"][0]
    narrow = rails.rail_resistances([80.0], {"vdd": (0.6, "metal4")})["vdd"][0]
    assert narrow == pytest.approx(2 * wide)


def test_unknown_layer_or_zero_width_fails():
    with pytest.raises(MeasureError, match="sheet resistance"):
        rails.rail_resistances([80.0], {"vdd": (1.2, "metal2")})
    with pytest.raises(MeasureError, match="width"):
        rails.rail_resistances([80.0], {"vdd": (0.0, "metal4")})


@pytest.mark.parametrize("scale, unit", [("magscale 1 2\n", 0.005), ("", 0.01)])
def test_tile_origins_in_either_scale(scale, unit):
    text = "magic\ntech sky130A\n" + scale
    for k in range(8):
        text += f"use loirx_px  xpx{k}\ntimestamp 1\ntransform 1 0 0 0 1 {(7 - k) * 8000 + 3400}\n"
    origins = rails.tile_origins(text)
    assert origins[7] == pytest.approx(3400 * unit)
    assert origins[0] - origins[1] == pytest.approx(8000 * unit)


def test_missing_tile_fails():
    text = "magic\nuse loirx_px  xpx0\ntransform 1 0 0 0 1 100\n"
    with pytest.raises(MeasureError, match="xpx1"):
        rails.tile_origins(text)


def test_segments_end_at_the_foot():
    origins = [34.0 + (7 - k) * 80.0 for k in range(8)]
    lengths = rails.segment_lengths(origins, 80.0)
    assert lengths[:7] == pytest.approx([80.0] * 7)
    assert lengths[7] == pytest.approx(34.0 + 40.0)


def test_tiles_off_pitch_or_out_of_order_fail():
    origins = [34.0 + (7 - k) * 63.8 for k in range(8)]
    with pytest.raises(MeasureError, match="pitch"):
        rails.segment_lengths(origins, 80.0)
    with pytest.raises(MeasureError, match="pixel 0 at the top"):
        rails.segment_lengths(list(reversed(origins)), 63.8)


# Netlist split

@pytest.mark.parametrize("nodes", [["xpx3_a", "xpx4_b"], ["xpx4_b", "xpx3_a"]])
def test_part_between_two_tiles_goes_to_the_lower_number(nodes):
    assert rails.pixel_of(nodes) == 3


def test_pixel_from_inner_and_row_select():
    assert rails.pixel_of(["inner5", "vss"]) == 5
    assert rails.pixel_of(["row_sel2", "vdd"]) == 2
    assert rails.pixel_of(["col", "vss"]) is None


def split_devices(common="pcom", meters=False):
    text = rails.split_rails(column_text(), resistances=flat_resistances(),
                             common=common, meters=meters)
    cells = netlist.read_subcircuits(text)
    ports, body = cells["loirx_col_rails"]
    return ports, {line.split()[0].lower(): line.lower().split() for line in body}


def test_rails_split_by_tile():
    ports, lines = split_devices()
    assert ports[-32:] == [f"{rail}_t{k}" for rail in rails.RAILS for k in range(8)]
    # the shunt of pixel 1 returns to its own tile's pcom, body on its vss
    assert lines["x1"][1:5] == ["inner1", "xpx1_shu_g", "pcom_t1", "vss_t1"]
    # the LNA of pixel 0 on its own tile's rails
    assert lines["x2"][1:5] == ["xpx0_out", "xpx0_in", "vss_t0", "vss_t0"]
    # the buffer, shared, stays on the ports at the foot
    assert lines["x3"][1:5] == ["out", "col", "vdd", "vdd"]
    assert lines["c1"][1:3] == ["vdd", "col"]


def test_rail_ladder_runs_from_pixel_0_to_the_foot():
    _, lines = split_devices()
    assert lines["rrail_pcom_0"][1:3] == ["pcom_t0", "pcom_t1"]
    assert lines["rrail_pcom_7"][1:3] == ["pcom_t7", "pcom"]
    assert float(lines["rrail_vss_3"][3]) == pytest.approx(1.0)


def test_vss_return_puts_every_shunt_on_its_tile_vss():
    _, lines = split_devices(common="vss")
    assert lines["x1"][3] == "vss_t1"
    assert not any("pcom_t1" in words[1:-1] for name, words in lines.items()
                   if not name.startswith("rrail"))


def test_meters_sit_between_each_tile_and_its_rail():
    _, lines = split_devices(meters=True)
    assert lines["x2"][3] == "vss_d0"
    assert lines["vmeter_vss_0"][1:4] == ["vss_t0", "vss_d0", "0"]


def test_missing_port_resistance_or_cell_fails():
    text = column_text()
    with pytest.raises(MeasureError, match="resistance"):
        rails.split_rails(text, resistances={"vdd": [1.0] * 8})
    with pytest.raises(MeasureError, match="no subcircuit"):
        rails.split_rails(text.replace("loirx_col", "other"), resistances=flat_resistances())
    with pytest.raises(MeasureError, match="no port pcom"):
        rails.split_rails(text.replace(" pcom ", " pcomx ", 1), resistances=flat_resistances())
    with pytest.raises(MeasureError, match="segments"):
        rails.split_rails(text, resistances={rail: [1.0] * 3 for rail in rails.RAILS})


def test_garbled_netlist_fails():
    garbled = (CASES / "column_garbled.spice").read_text()
    with pytest.raises(MeasureError):
        rails.split_rails(garbled, resistances=flat_resistances())


# Figures

OUTPUT = """gain_pcom_db = 20.0
gain_vss_db = 20.5
leak_pcom_db = -78.0
leak_vss_db = -50.0
"""


def test_isolation_is_gain_less_leak():
    result = rails.isolation_figures(OUTPUT)
    assert result["isolation_db"] == pytest.approx(98.0)
    assert result["isolation_vss_db"] == pytest.approx(70.5)
    assert result["return_gain_db"] == pytest.approx(27.5)


def test_a_vss_return_that_reads_better_gives_a_negative_return_gain():
    swapped = OUTPUT.replace("leak_pcom_db = -78.0", "leak_pcom_db = -50.0") \
                    .replace("leak_vss_db = -50.0", "leak_vss_db = -78.0")
    assert rails.isolation_figures(swapped)["return_gain_db"] == pytest.approx(-28.5)


@pytest.mark.parametrize("text", [OUTPUT.replace("leak_vss_db = -50.0\n", ""),
                                  OUTPUT.replace("-50.0", "nan"),
                                  OUTPUT.replace("-50.0", "-5O.0")])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(MeasureError):
        rails.isolation_figures(text)


def test_standby_by_rail():
    result = rails.standby_figures("standby_vdd_w = 4e-9\nstandby_vddhv_w = 1e-9\n")
    assert result["standby_vdd_nw"] == pytest.approx(4.0)
    assert result["standby_vddhv_nw"] == pytest.approx(1.0)
    assert result["standby_uw"] == pytest.approx(5e-3)


def test_standby_drawing_power_back_fails():
    with pytest.raises(MeasureError, match="vddhv"):
        rails.standby_figures("standby_vdd_w = 4e-9\nstandby_vddhv_w = -1e-9\n")
