# -----------------------------------------------------------------------------
#  test_column.py    Column parameters, rail term and isolation table
# -----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from loirx import column, model, rails
from loirx.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "column")
MODEL = os.path.join(os.path.dirname(__file__), "cases", "model", "channel.json")


def case(name):
    return os.path.join(CASES, name)


def test_select_and_capacitance_from_the_run():
    # 7.4594 kohm with a 164.34 MHz pole is 129.8 fF, 16.2 fF a pixel.
    found = column.column_from_run(case("col_ac.txt"))
    assert found.select_ohm == pytest.approx(7459.4)
    assert found.capacitance(8) == pytest.approx(129.83e-15, rel=1e-3)
    assert found.pixel_farad == pytest.approx(16.23e-15, rel=1e-3)
    pole = 1 / (2 * math.pi * found.select_ohm * found.capacitance(8))
    assert pole == pytest.approx(1.6434e8, rel=1e-9)


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no select_pole_hz"):
        column.column_from_run(case("no_pole.txt"))


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="'fast'"):
        column.column_from_run(case("garbled.txt"))


def test_missing_log_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        column.column_from_run(case("absent.txt"))


def test_table_from_the_command(tmp_path):
    table = tmp_path / "column.rst"
    assert column.main([MODEL, case("col_ac.txt"), "--corner", "ss_hot",
                        "--table", str(table)]) == 0
    text = table.read_text()
    assert "   * - 128" in text and "   * - 8\n     - 130" in text
    # A of -30 on 262 fF into 480 fF less -30 times 8 fF is 10.92, and the
    # 0.89 follower makes it 19.75 dB, which one pixel's pole leaves whole.
    assert "   * - 1\n     - 16\n     - 19.75" in text


def test_command_fails_on_a_bad_log(tmp_path):
    assert column.main([MODEL, case("no_pole.txt"), "--corner", "ss_hot",
                        "--table", str(tmp_path / "t.rst")]) == 1


# ------------------------------------------------------------------------------
#  Rail term
# ------------------------------------------------------------------------------

def ladder_lift(ohm_per_tile, currents):
    """Far node's voltage of a resistor ladder by nodal solve.

    Node k is pixel k, 0 at the far end, with one resistor to the next node
    and the last one's to the foot at ground. Pixel k draws currents[k - 1].
    """
    pixels = len(currents) + 1
    conductance = np.zeros((pixels, pixels))
    for node in range(pixels):
        conductance[node, node] += 1 / ohm_per_tile
        if node + 1 < pixels:
            conductance[node + 1, node + 1] += 1 / ohm_per_tile
            conductance[node, node + 1] -= 1 / ohm_per_tile
            conductance[node + 1, node] -= 1 / ohm_per_tile
    injected = np.concatenate([[0.0], currents])
    return np.linalg.solve(conductance, injected)[0]


def test_echo_currents_from_the_pmut():
    # 2 pi 2.4 MHz times 216 fF, and times 262 fF through the shunt.
    assert model.OUTER_ECHO == pytest.approx(3.3e-6, rel=0.1)
    assert model.OUTER_ECHO == pytest.approx(3.2572e-6, rel=1e-4)
    assert model.INNER_ECHO == pytest.approx(3.9509e-6, rel=1e-4)


def test_echo_current_through_a_resistance():
    # At R = 1 / (w C) the current falls by exactly sqrt(2).
    capacitance = 1e-12
    ohm = 1 / (2 * math.pi * model.F0 * capacitance)
    assert model.echo_current(capacitance, ohm) == pytest.approx(
        2 * math.pi * model.F0 * capacitance / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("arguments", [(-1e-12,), (1e-12, -200.0), (1e-12, 200.0, math.nan),
                                       ("216f",)])
def test_bad_echo_current_inputs_fail(arguments):
    with pytest.raises(MeasureError, match="echo current with"):
        model.echo_current(*arguments)


def test_equal_currents_give_the_triangular_sum():
    for pixels in (2, 3, 8, 128):
        lift = model.rail_lift(0.5, [1e-6] * (pixels - 1))
        assert lift == pytest.approx(0.5e-6 * pixels * (pixels - 1) / 2, rel=1e-12)
        assert lift == pytest.approx(ladder_lift(0.5, [1e-6] * (pixels - 1)), rel=1e-9)


@pytest.mark.parametrize("currents", [[1e-6, 2e-6, 3e-6, 4e-6, 5e-6],
                                      [5e-6, 4e-6, 3e-6, 2e-6, 1e-6]])
def test_unequal_currents_against_the_ladder(currents):
    assert model.rail_lift(0.3, currents) == pytest.approx(
        ladder_lift(0.3, currents), rel=1e-9)


def test_nearer_currents_lift_less():
    # Six tiles of 1 ohm: 5, 4, 3, 2, 1 of them shared.
    rising = model.rail_lift(1.0, [1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    falling = model.rail_lift(1.0, [5e-6, 4e-6, 3e-6, 2e-6, 1e-6])
    assert rising == pytest.approx(35e-6, rel=1e-12)
    assert falling == pytest.approx(55e-6, rel=1e-12)


def test_isolation_known_answers():
    # 0.5 ohm times 3.2572 uA times 8128 is 13.24 mV, -37.56 dB.
    assert model.rail_isolation_db(128, 0.5) == pytest.approx(37.564, abs=0.005)
    assert model.largest_ohm_per_tile(60, 128) == pytest.approx(0.037772, rel=1e-4)
    assert model.rail_isolation_db(128, model.largest_ohm_per_tile(60, 128)) == (
        pytest.approx(60, abs=1e-9))
    # Shunts on a vss of 2.5 ohm a tile: 28 times 3.95 uA is 276.6 uV at 8.
    assert model.rail_isolation_db(8, 2.5, "vss") == pytest.approx(71.164, abs=0.005)


def test_twice_the_resistance_costs_6_db():
    for pixels in (2, 8, 128):
        step = (model.rail_isolation_db(pixels, 0.1)
                - model.rail_isolation_db(pixels, 0.2))
        assert step == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.largest_ohm_per_tile(54, 128) / model.largest_ohm_per_tile(60, 128) == (
        pytest.approx(10 ** 0.3, rel=1e-9))


def test_lone_pixel_is_isolated_and_has_no_limit():
    assert model.rail_isolation_db(1, 0.5) == math.inf
    with pytest.raises(MeasureError, match="no neighbour"):
        model.largest_ohm_per_tile(60, 1)


@pytest.mark.parametrize("ohm", [0, -0.5, math.nan, math.inf, "0.5", None, True])
def test_bad_resistance_fails(ohm):
    with pytest.raises(MeasureError, match="rail resistance"):
        model.rail_isolation_db(8, ohm)


@pytest.mark.parametrize("pixels", [0, -8, 8.0, "8", None, True])
def test_bad_length_fails(pixels):
    with pytest.raises(MeasureError, match="a column of"):
        model.rail_isolation_db(pixels, 0.5)
    with pytest.raises(MeasureError, match="a column of"):
        model.largest_ohm_per_tile(60, pixels)


@pytest.mark.parametrize("target", [0, -60, math.nan, math.inf, "60"])
def test_bad_isolation_target_fails(target):
    with pytest.raises(MeasureError, match="isolation target"):
        model.largest_ohm_per_tile(target, 128)


def test_bad_currents_and_path_fail():
    with pytest.raises(MeasureError, match="negative or not finite"):
        model.rail_lift(0.5, [1e-6, -1e-6])
    with pytest.raises(MeasureError, match="negative or not finite"):
        model.rail_lift(0.5, [1e-6, math.nan])
    with pytest.raises(MeasureError, match="not numbers"):
        model.rail_lift(0.5, ["fast"])
    with pytest.raises(MeasureError, match="no return path"):
        model.rail_isolation_db(8, 0.5, "vdd")


# ------------------------------------------------------------------------------
#  Isolation table
# ------------------------------------------------------------------------------

def test_isolation_table_from_the_command(tmp_path):
    table = tmp_path / "isolation.rst"
    assert column.main(["isolation", "--pcom-ohm", "0.5", "--vss-ohm", "2.5",
                        "--table", str(table)]) == 0
    text = table.read_text()
    assert text.startswith(".. Generated by loirx/column.py, `python3 -m loirx.column "
                           "isolation --pcom-ohm 0.5")
    assert "37.8 mohm" in text
    assert "   * - 8\n     - 86.8\n     - 109.3\n     - 11\n     - 71.2\n" in text
    assert "   * - 128\n     - 37.6\n     - 60.0\n     - 0.0378\n     - 21.9\n" in text
    assert text.index("   * - 16\n") < text.index("   * - 32\n")


@pytest.mark.parametrize("ohm", ["0", "-0.5", "nan"])
def test_isolation_command_fails_on_a_bad_resistance(tmp_path, ohm):
    table = tmp_path / "isolation.rst"
    assert column.main(["isolation", "--pcom-ohm", ohm, "--table", str(table)]) == 1
    assert not table.exists()


@pytest.mark.parametrize("arguments", [["--table", "t.rst"],
                                       ["--pcom-ohm", "low", "--table", "t.rst"],
                                       ["--pcom-ohm", "0.5"]])
def test_isolation_command_needs_its_arguments(arguments):
    with pytest.raises(SystemExit) as raised:
        column.main(["isolation"] + arguments)
    assert raised.value.code == 2


def test_isolation_table_from_the_drawn_rails(tmp_path):
    table = tmp_path / "isolation.rst"
    assert column.main(["isolation", "--drawn", "--table", str(table)]) == 0
    drawn = rails.drawn_resistances()[0]
    text = table.read_text()
    assert f"{drawn['pcom'][0]:g} ohm of ``pcom`` a tile" in text
    assert f"{drawn['vss'][0]:g} ohm a tile" in text


def test_drawn_rails_with_a_given_vss_fail(tmp_path):
    table = tmp_path / "isolation.rst"
    assert column.main(["isolation", "--drawn", "--vss-ohm", "2.5",
                        "--table", str(table)]) == 1
    assert not table.exists()
