# -----------------------------------------------------------------------------
#  test_lef.py    Checks of the core's and the column's LEF views
# -----------------------------------------------------------------------------

import os

import pytest

from loirx import lef
from loirx.lef import LefError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "lef")
LAYOUT = os.path.join(CASES, "layout")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def problems(name, cell):
    return lef.check(read(name), cell, LAYOUT)


# ------------------------------------------------------------------------------
#  Cut arrays
# ------------------------------------------------------------------------------

def test_via3_on_metal4_known_answer():
    # (1.2 - 2 * 0.065 + 0.2) / 0.4 = 3.2, so three cuts each way
    assert lef.cut_array(1.2, 1.2, "via3", "met4") == 9


def test_via3_on_metal3_known_answer():
    assert lef.cut_array(2.0, 1.0, "via3", "met3") == 10


@pytest.mark.parametrize("width, height", [(0.75, 0.4), (0.4, 0.75)])
def test_uneven_enclosure_turns_either_way(width, height):
    # 0.06 um on the long side fits two cuts where 0.09 um fits one.
    assert lef.cut_array(width, height, "via3", "met3") == 2


def test_via4_needs_its_enclosure():
    assert lef.cut_array(1.2, 1.2, "via4", "met4") == 1
    assert lef.cut_array(1.17, 1.2, "via4", "met4") == 0


def test_via_on_a_foreign_layer_raises():
    with pytest.raises(LefError):
        lef.cut_array(1.0, 1.0, "via4", "met3")


def test_four_cuts_carry_half_their_limit():
    # 0.8 um of metal4 fits 2 x 2 via3 cuts, 0.96 mA at half the limit.
    assert lef.rect_problems("met4", (0, 0, 0.8, 0.8), 0.95) == []
    assert lef.rect_problems("met4", (0, 0, 0.8, 0.8), 0.97)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_pin_takes_its_best_shape_in_either_order(order):
    shapes = [("met3", (0, 0, 0.6, 0.6)), ("met3", (0, 2, 2, 3))][::order]
    assert lef.supply_problems("vdd", {"shapes": shapes}, 0.79) == []
    small = [("met3", (0, 0, 0.6, 0.6)), ("met3", (0, 2, 0.6, 2.6))][::order]
    assert lef.supply_problems("vdd", {"shapes": small}, 0.79)


# ------------------------------------------------------------------------------
#  Planted views
# ------------------------------------------------------------------------------

def test_good_core_passes():
    assert problems("rx_good.lef", "loirx_rx") == []


def test_good_column_passes():
    assert problems("col_good.lef", "loirx_col") == []


def test_metal4_open_over_lna_in_fails():
    found = problems("rx_met4_open.lef", "loirx_rx")
    assert any(problem.startswith("met4 is open over lna_in") for problem in found)
    assert not any(problem.startswith("met3") for problem in found)


def test_pin_over_lna_in_fails():
    found = problems("rx_pin_over.lef", "loirx_rx")
    assert any("pin out lies over lna_in on met3" in problem for problem in found)


def test_supply_pin_without_use_fails():
    found = problems("rx_no_use.lef", "loirx_rx")
    assert any("pin vss has USE none" in problem for problem in found)


def test_pin_too_small_for_its_current_fails():
    found = problems("rx_small_pin.lef", "loirx_rx")
    assert any("supply pin vdd" in problem and "1 via3 cuts" in problem
               for problem in found)


def test_column_vss_at_the_far_end_fails():
    found = problems("col_far_vss.lef", "loirx_col")
    assert any(problem.startswith("pin vss reaches 170.000 um") for problem in found)


def test_column_pcom_checked_when_present():
    assert problems("col_good.lef", "loirx_col") == []
    text = read("col_good.lef").replace("USE GROUND ;\n    PORT\n      LAYER met5",
                                        "USE SIGNAL ;\n    PORT\n      LAYER met5")
    found = lef.check(text, "loirx_col", LAYOUT)
    assert any("pin pcom has USE SIGNAL" in problem for problem in found)


def test_column_without_pcom_fails():
    assert "pin pcom is missing" in problems("col_no_pcom.lef", "loirx_col")


def test_tiles_of_the_column_are_placed():
    regions = lef.sensitive_regions("loirx_col", LAYOUT)
    bottoms = sorted({round(rect[1], 3) for rect in regions if rect[3] - rect[1] < 1})
    assert bottoms == [12.0 + 20 * row for row in range(8)]


def test_unconnected_metal_is_not_lna_in():
    assert lef.sensitive_regions("loirx_rx", LAYOUT) == [
        pytest.approx((10.0, 10.0, 14.0, 10.3)), pytest.approx((10.0, 10.3, 10.3, 15.0))]


@pytest.mark.parametrize("name", ["rx_truncated.lef", "rx_garbled.lef"])
def test_damaged_view_raises(name):
    with pytest.raises(LefError):
        problems(name, "loirx_rx")


def test_missing_layout_raises(tmp_path):
    with pytest.raises(LefError):
        lef.check(read("rx_good.lef"), "loirx_rx", str(tmp_path))


@pytest.mark.parametrize("name", ["rx_met4_open.lef", "rx_garbled.lef"])
def test_command_line_fails(name, capsys):
    assert lef.main([os.path.join(CASES, name), "--cell", "loirx_rx",
                     "--layout", LAYOUT]) == 1
    assert "lef:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Built views
# ------------------------------------------------------------------------------

# The built views come from make all, and a missing one fails.
@pytest.mark.parametrize("cell", ["loirx_rx", "loirx_col"])
def test_built_view_passes(cell):
    path = os.path.join(ROOT, "build", "lef", f"{cell}.lef")
    assert os.path.exists(path), f"{path} is missing; run make all first"
    with open(path) as handle:
        text = handle.read()
    assert lef.check(text, cell, os.path.join(ROOT, "build", "layout")) == []
