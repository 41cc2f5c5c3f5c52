# -----------------------------------------------------------------------------
#  test_em.py    Current density ratios of the em bench
# -----------------------------------------------------------------------------

import os

import pytest

from loirx.em import (average, branch_currents, branch_devices, path_rows,
                      read_columns, read_variables, settled_mean, trace_names, worst)
from loirx.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
#  Ratios
# ------------------------------------------------------------------------------

def test_metal_known_answer():
    rows = path_rows([("strap", "met1", "lna", ("w",), "lna", 1.0)],
                     {"lna": {"w": "1.0"}}, {"lna": 1.4})
    assert rows[0][4] == pytest.approx(0.5)


def test_cuts_and_share():
    paths = [("array", "via2", "rx", ("n", "n"), "lna", 0.5)]
    rows = path_rows(paths, {"rx": {"n": "2"}}, {"lna": 1.92})
    assert rows[0][2] == 4
    assert rows[0][3] == pytest.approx(0.96)
    assert rows[0][4] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    paths = [("narrow", "met2", "rx", ("narrow_w",), "vdd", 1.0),
             ("wide", "met2", "rx", ("wide_w",), "vdd", 1.0)][::order]
    variables = {"rx": {"narrow_w": "0.3", "wide_w": "0.9"}}
    name, _, _, _, ratio = worst(path_rows(paths, variables, {"vdd": 0.84}))
    assert name == "narrow"
    assert ratio == pytest.approx(1.0)


def test_missing_variable_fails():
    with pytest.raises(MeasureError, match="no variable lna_column_w"):
        path_rows([("column", "met1", "lna", ("lna_column_w",), "lna", 1.0)],
                  {"lna": {}}, {"lna": 0.7})


def test_garbled_variable_fails():
    variables = {"lna": read_variables(read("em_layout.tcl"))}
    with pytest.raises(MeasureError, match="not a number"):
        path_rows([("label", "met1", "lna", ("label_text",), "lna", 1.0)],
                  variables, {"lna": 0.7})


def test_missing_branch_fails():
    with pytest.raises(MeasureError, match="branch 'buf'"):
        path_rows([("buffer", "via2", "rx", ("n",), "buf", 1.0)],
                  {"rx": {"n": "1"}}, {"lna": 0.7})


def test_variables_read():
    variables = read_variables(read("em_layout.tcl"))
    assert variables["lna_column_w"] == "0.36"
    assert variables["lna_via_cuts"] == "2"
    assert variables["indented_w"] == "0.5"


# ------------------------------------------------------------------------------
#  Devices and traces
# ------------------------------------------------------------------------------

def test_branch_devices():
    branches = branch_devices(read("em_core.spice"))
    assert branches["lna"] == ["m.xrx.x0.msky130_fd_pr__nfet_01v8_lvt",
                               "m.xrx.x1.msky130_fd_pr__nfet_01v8_lvt"]
    assert branches["buf"] == ["m.xrx.x4.msky130_fd_pr__pfet_01v8",
                               "m.xrx.x5.msky130_fd_pr__pfet_01v8"]
    assert branches["logic"] == ["m.xrx.x6.msky130_fd_pr__pfet_01v8"]


def test_no_lna_devices_fails():
    text = read("em_core.spice").replace("lna_in vss vss", "vss vss vss")
    text = text.replace("vss lna_in lna_out", "vss vss lna_out")
    with pytest.raises(MeasureError, match="branch 'lna'"):
        branch_devices(text)


def test_settled_mean_and_drift():
    times = [index * 1e-7 for index in range(41)]
    flat = [-7e-4] * 41
    assert settled_mean(times, flat, "flat") == pytest.approx(-7e-4)
    ramp = [-7e-4 * (1 + 0.4 * time / 4e-6) for time in times]
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean(times, ramp, "ramp")


def test_average_of_a_step():
    assert average([0.0, 1.0, 2.0], [0.0, 0.0, 2.0], 1.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="do not cover"):
        average([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)


def test_branch_currents_in_ma():
    branches = {"lna": ["a", "b"], "buf": ["c"], "logic": ["d"]}
    times = [index * 1e-7 for index in range(21)]
    values = {"i(vdd)": -8e-4, "i(vhv)": 0.0, "i(vgnd)": 8e-4,
              "@a[id]": 3.6e-4, "@b[id]": -3.6e-4, "@c[id]": -8e-5, "@d[id]": 1e-9}
    columns = [[values[name]] * 21 for name in trace_names(branches)]
    currents = branch_currents(times, columns, branches)
    assert currents["lna"] == pytest.approx(0.72)
    assert currents["buf"] == pytest.approx(0.08)
    assert currents["vdd"] == pytest.approx(0.8)
    with pytest.raises(MeasureError, match="traces"):
        branch_currents(times, columns[:-1], branches)


def test_garbled_traces_fail():
    with pytest.raises(MeasureError, match="columns"):
        read_columns(os.path.join(CASES, "em_garbled.txt"), 3)
