# -----------------------------------------------------------------------------
#  test_startup.py    Known answers for the start-up settling and state
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from loirx import measure, startup

from test_measure import CASES, uneven_time

NODES = ("lna_in", "lna_out", "out", "shu_g", "ser_g")


def trace_name(order, node):
    return f"v({order}_out)" if node == "out" else f"v(x{order}.{node})"


def settled_traces(time):
    traces = {"time": time}
    for order in startup.ORDERS:
        for node in NODES:
            traces[trace_name(order, node)] = np.full_like(time, 0.9)
    return traces


# Settling time

def test_exponential_settles_at_its_known_time():
    # 100 mV decaying with 100 ns enters a 5 mV band after 100 ns * ln(20).
    time = uneven_time(5e-6)
    value = 0.9 + 0.1 * np.exp(-(time - 2e-6) / 100e-9) * (time >= 2e-6)
    found = startup.settle_time(time, value, 2e-6, 5e-3)
    assert found == pytest.approx(100e-9 * math.log(20), abs=4e-9)


def test_step_after_the_start_sets_the_time():
    time = uneven_time(5e-6)
    value = np.where(time < 2.6e-6, 0.0, 1.8)
    assert startup.settle_time(time, value, 2e-6, 5e-3) == pytest.approx(0.6e-6, abs=4e-9)


def test_node_settled_before_the_start_gives_zero():
    time = uneven_time(5e-6)
    value = np.where(time < 1.5e-6, 0.0, 1.8)
    assert startup.settle_time(time, value, 2e-6, 5e-3) == 0.0


def test_a_node_still_moving_at_the_end_fails():
    time = uneven_time(5e-6)
    value = np.sin(2 * math.pi * 1e6 * time)
    value[-1] = 5.0
    with pytest.raises(measure.MeasureError):
        startup.settle_time(time, value, 2e-6, 5e-3)


def test_non_positive_band_fails():
    time = uneven_time(5e-6)
    with pytest.raises(measure.MeasureError):
        startup.settle_time(time, np.zeros_like(time), 2e-6, 0.0)


# Worst of both orders

@pytest.mark.parametrize("slow_order", startup.ORDERS)
def test_worst_order_is_taken_in_either_position(slow_order):
    time = uneven_time(5e-6)
    traces = settled_traces(time)
    fast_order = [order for order in startup.ORDERS if order != slow_order][0]
    traces[trace_name(slow_order, "lna_out")] = np.where(time < 2.8e-6, 0.5, 0.9)
    traces[trace_name(fast_order, "ser_g")] = np.where(time < 2.3e-6, 0.0, 3.3)
    result = startup.figures(traces)
    assert result[f"{slow_order}_ns"] == pytest.approx(800, abs=4)
    assert result[f"{fast_order}_ns"] == pytest.approx(300, abs=4)
    assert result["settle_ns"] == pytest.approx(800, abs=4)


def test_the_wider_gate_band_is_used_for_the_switch_gates():
    # 30 mV of ripple on a 3.3 V gate sits inside its 50 mV band.
    time = uneven_time(5e-6)
    traces = settled_traces(time)
    traces[trace_name("hv_first", "shu_g")] = 3.3 + 0.03 * np.sin(2 * math.pi * 5e6 * time)
    assert startup.figures(traces)["settle_ns"] == 0.0


# Safe state

def safe_traces(time):
    traces = settled_traces(time)
    for order in startup.ORDERS:
        traces[startup.HV_RAILS[order]] = np.full_like(time, 3.3)
        traces[trace_name(order, "shu_g")] = np.full_like(time, 3.3)
        traces[trace_name(order, "ser_g")] = np.zeros_like(time)
    return traces


def write_traces(path, traces):
    names = ["time"] + [name for name in traces if name != "time"]
    np.savetxt(path, np.column_stack([traces[name] for name in names]),
               header=" ".join(names), comments="")
    return str(path)


@pytest.mark.parametrize("worse_order", startup.ORDERS)
def test_safe_channels_pass_with_the_worst_of_both_orders(worse_order):
    time = uneven_time(5e-6)
    traces = safe_traces(time)
    for order in startup.ORDERS:
        scale = 2 if order == worse_order else 1
        traces[trace_name(order, "shu_g")] -= scale * 10e-3
        traces[trace_name(order, "ser_g")] += scale * 15e-3
        traces[trace_name(order, "lna_out")] -= scale * 1.5e-3
    result, faults = startup.safe_state(traces)
    assert faults == []
    assert result["shu_g_drop_mv"] == pytest.approx(20.0, rel=1e-6)
    assert result["ser_g_mv"] == pytest.approx(30.0, rel=1e-6)
    assert result["bias_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_the_state_is_read_over_the_final_span_alone():
    # Wrong until 0.3 us before the end, right after it.
    time = uneven_time(5e-6)
    traces = safe_traces(time)
    traces[trace_name("hv_first", "ser_g")] = np.where(time < 4.7e-6, 3.3, 0.0)
    assert startup.safe_state(traces)[1] == []
    traces[trace_name("hv_first", "ser_g")] = np.where(time < 4.9e-6, 0.0, 3.3)
    assert startup.safe_state(traces)[1] != []


@pytest.mark.parametrize("order", startup.ORDERS)
@pytest.mark.parametrize("node, value", [
    ("shu_g", 3.3 - 60e-3),
    ("shu_g", 0.0),
    ("ser_g", 60e-3),
    ("ser_g", 3.3),
    ("lna_out", 0.9 + 6e-3),
    ("lna_out", 0.9 - 6e-3),
])
def test_each_node_out_of_its_state_fails(order, node, value, tmp_path, capsys):
    time = uneven_time(5e-6)
    traces = safe_traces(time)
    traces[trace_name(order, node)] = np.full_like(time, value)
    _, faults = startup.safe_state(traces)
    assert len(faults) == 1
    assert order in faults[0] and node in faults[0]

    # The command still exits 0, and the row fails on the settling time,
    # which spans the whole 3 us after the rails are up.
    assert startup.main([write_traces(tmp_path / "startup.txt", traces)]) == 0
    printed = capsys.readouterr()
    assert "safe_state = 0" in printed.out
    settle = float(printed.out.split("settle_ns = ")[1].split()[0])
    assert settle == pytest.approx(1e9 * (time[-1] - startup.RAILS_UP), rel=1e-6)
    assert settle > 1000
    assert order in printed.err and node in printed.err


def test_safe_channels_pass_through_the_command(tmp_path, capsys):
    traces = safe_traces(uneven_time(5e-6))
    assert startup.main([write_traces(tmp_path / "startup.txt", traces)]) == 0
    printed = capsys.readouterr().out
    assert "bias_error_mv = 0" in printed and "safe_state = 1" in printed
    assert "settle_ns = 0" in printed


def test_missing_switch_drive_rail_fails():
    traces = measure.read_traces(CASES / "startup_no_vhv.txt")
    with pytest.raises(measure.MeasureError, match="vhv_b"):
        startup.safe_state(traces)
    assert startup.main([str(CASES / "startup_no_vhv.txt")]) == 1


# Inputs

def test_missing_node_fails():
    time = uneven_time(5e-6)
    traces = settled_traces(time)
    del traces[trace_name("core_first", "shu_g")]
    with pytest.raises(measure.MeasureError):
        startup.figures(traces)


def test_startup_command_fails_on_a_garbled_file():
    assert startup.main([str(CASES / "echo_garbled.txt")]) == 1


def test_startup_command_fails_on_a_missing_file():
    assert startup.main([str(CASES / "no_such_file.txt")]) == 1
