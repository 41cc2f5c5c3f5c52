# -----------------------------------------------------------------------------
#  test_column.py    Column parameters from the col_ac bench
# -----------------------------------------------------------------------------

import math
import os

import pytest

from loirx import column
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
