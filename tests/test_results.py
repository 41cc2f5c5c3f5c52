# -----------------------------------------------------------------------------
#  test_results.py    Datasheet table of results
# -----------------------------------------------------------------------------

import os

import pytest

from loirx.measure import MeasureError
from loirx.results import (margin, read_configuration, read_rows, read_values,
                           write_table)

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def case(name):
    return os.path.join(CASES, name)


def rows():
    return read_rows([case("rows.toml")])


def test_margin_of_each_bound():
    table = rows()
    assert margin(7.9, table["noise"]) == pytest.approx(0.1)
    assert margin(18.2, table["gain"]) == pytest.approx(0.2)
    assert margin(8.5, table["noise"]) == pytest.approx(-0.5)
    assert margin(17.5, table["gain"]) == pytest.approx(-0.5)


def test_margin_of_two_bounds_takes_the_nearer_in_both_directions():
    row = rows()["loop_formula"]
    assert margin(0.25, row) == pytest.approx(0.75)
    assert margin(-0.25, row) == pytest.approx(0.75)
    assert margin(0.9, row) == pytest.approx(0.1)
    assert margin(-0.9, row) == pytest.approx(0.1)


def write(tmp_path, values="values.csv"):
    table, benches, cells = read_configuration([case("rows.toml")])
    output = tmp_path / "results.rst"
    write_table(read_values(case(values), table), table, "a run", str(output), benches, cells)
    return output.read_text()


def test_table_keeps_every_corner(tmp_path):
    text = write(tmp_path)
    assert text.count("   * - noise") == 2
    assert "- 18.2 dB" in text and "- 0.2" in text
    assert "- at least -1, at most 1" in text


def test_sources_follow_signoff_labels(tmp_path):
    lines = write(tmp_path).splitlines()
    sources = [line[len("     - "):] for line in lines[18::6]]
    assert sources == [
        "noise, extracted loirx_rx",
        "noise, extracted loirx_rx",
        "ac, schematic by signoff's label, with loirx_rx extracted",
        "ac, extracted loirx_rx",
        "loop, extracted loirx_rx",
        "model, extracted loirx_rx",
        "seq_tb, no corner (a logic simulation)",
    ]


def test_unknown_netlist_label_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown netlist label 'drawn'"):
        write(tmp_path, "unknown_netlist.csv")


def test_row_of_an_unlisted_bench_fails(tmp_path):
    table, benches, cells = read_configuration([case("rows.toml")])
    del benches["ac"]
    with pytest.raises(MeasureError, match="bench ac"):
        write_table(read_values(case("values.csv"), table), table, "a run",
                    str(tmp_path / "out.rst"), benches, cells)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="'six'"):
        read_values(case("garbled.csv"), rows())


def test_row_in_no_configuration_fails():
    with pytest.raises(MeasureError, match="bandwidth"):
        read_values(case("unknown_row.csv"), rows())


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_values(case("no_value_column.csv"), rows())


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(case("absent.csv"), rows())
