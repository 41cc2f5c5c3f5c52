# -----------------------------------------------------------------------------
#  test_startup.py    Known answers for the start-up settling and state
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from loirx import measure, startup

from test_measure import CASES, uneven_time

NODES = ("lna_in", "lna_out", "out", "shu_g", "ser_g")
STOP = 6e-6

# Rail steps as in the bench, with the slow vdd cut to 3 us
RAILS = {
    "vdd_first":   ((1.2e-6, 10e-9), (2.2e-6, 10e-9)),
    "vddhv_first": ((1.2e-6, 10e-9), (0.2e-6, 10e-9)),
    "vdd_slow":    ((1.2e-6, 3e-6),  (0.2e-6, 10e-9)),
}
LEVELS = (1.8, 3.3)


def ramp(time, start, rise, level):
    return level * np.clip((time - start) / rise, 0.0, 1.0)


def bench_traces(time=None):
    """Every channel comes up and sits in its safe state."""
    time = uneven_time(STOP) if time is None else time
    traces = {"time": time}
    for case, rails in RAILS.items():
        for name, (start, rise), level in zip(startup.CASES[case], rails, LEVELS):
            traces[name] = ramp(time, start, rise, level)
        for node in NODES:
            traces[startup.node_name(case, node)] = np.full_like(time, 0.75)
        traces[startup.node_name(case, "shu_g")] = np.full_like(time, 3.3)
        traces[startup.node_name(case, "ser_g")] = np.zeros_like(time)
    return traces


def write_traces(path, traces):
    names = ["time"] + [name for name in traces if name != "time"]
    np.savetxt(path, np.column_stack([traces[name] for name in names]),
               header=" ".join(names), comments="")
    return str(path)


def run_command(path, capsys):
    code = startup.main([path])
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, printed.err


# Rail crossing

def test_rail_is_up_at_its_own_99_percent_crossing():
    # A 10 ns step from 1.2 us reaches 99% after 9.9 ns, 90% after 9 ns.
    time = np.linspace(0.0, STOP, 60001)
    rail = ramp(time, 1.2e-6, 10e-9, 1.8)
    assert startup.rail_up(time, rail) == pytest.approx(1.2099e-6, abs=0.05e-9)


def test_slow_rail_crossing_scales_with_its_ramp():
    time = uneven_time(STOP)
    rail = ramp(time, 1.2e-6, 3e-6, 1.62)
    assert startup.rail_up(time, rail) == pytest.approx(1.2e-6 + 0.99 * 3e-6, abs=0.05e-9)


@pytest.mark.parametrize("case", startup.TIMED)
def test_the_later_rail_starts_the_clock(case):
    traces = bench_traces()
    later = {"vdd_first": 2.2099e-6, "vddhv_first": 1.2099e-6}[case]
    assert startup.rails_up(traces, case) == pytest.approx(later, abs=1e-9)


@pytest.mark.parametrize("rail", ["dead", "rising at the end", "up from the start",
                                  "level only at the end"])
def test_a_rail_that_never_reaches_99_percent_fails(rail, tmp_path):
    traces = bench_traces()
    time = traces["time"]
    rail = {
        "dead":                  np.zeros_like(time),
        "rising at the end":     ramp(time, 1.2e-6, 10e-6, 1.8),
        "up from the start":     np.full_like(time, 1.8),
        "level only at the end": np.where(time < 1.2e-6, 0.0,
                                          np.where(time < STOP - 0.1e-6, 1.75, 1.8)),
    }[rail]
    with pytest.raises(measure.MeasureError):
        startup.rail_up(time, rail)
    traces["v(vdd_b)"] = rail
    assert startup.main([write_traces(tmp_path / "startup.txt", traces)]) == 1


def test_a_trace_cut_in_the_slow_ramp_fails(tmp_path):
    traces = bench_traces()
    keep = traces["time"] <= 3.5e-6
    traces = {name: value[keep] for name, value in traces.items()}
    assert startup.main([write_traces(tmp_path / "startup.txt", traces)]) == 1


# Settling time

def test_exponential_settles_at_its_known_time():
    # 100 mV decaying with 100 ns enters a 5 mV band after 100 ns * ln(20).
    time = uneven_time(5e-6)
    value = 0.9 + 0.1 * np.exp(-(time - 2e-6) / 100e-9) * (time >= 2e-6)
    found = startup.settle_time(time, value, 2e-6, 5e-3)
    assert found == pytest.approx(100e-9 * math.log(20), abs=4e-9)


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


# Both orders

def test_each_order_is_timed_from_its_own_later_rail():
    # lna_out settles at 2.5 us in both channels: 290 ns after vddhv in the
    # vdd-first channel, 1290 ns after vdd in the other. A clock started at
    # one instant for both would give them equal.
    traces = bench_traces()
    time = traces["time"]
    for case in startup.TIMED:
        traces[startup.node_name(case, "lna_out")] = np.where(time < 2.5e-6, 0.5, 0.75)
    result = startup.figures(traces)
    assert result["vdd_first_ns"] == pytest.approx(290.1, abs=3)
    assert result["vddhv_first_ns"] == pytest.approx(1290.1, abs=3)
    assert result["settle_ns"] == pytest.approx(1290.1, abs=3)


@pytest.mark.parametrize("slow_case", startup.TIMED)
def test_worst_order_is_taken_in_either_position(slow_case):
    traces = bench_traces()
    time = traces["time"]
    fast_case = [case for case in startup.TIMED if case != slow_case][0]
    slow_start = startup.rails_up(traces, slow_case)
    fast_start = startup.rails_up(traces, fast_case)
    traces[startup.node_name(slow_case, "lna_out")] = np.where(time < slow_start + 400e-9, 0.5, 0.75)
    traces[startup.node_name(fast_case, "ser_g")] = np.where(time < fast_start + 150e-9, 3.3, 0.0)
    result = startup.figures(traces)
    assert result[f"{slow_case}_ns"] == pytest.approx(400, abs=3)
    assert result[f"{fast_case}_ns"] == pytest.approx(150, abs=3)
    assert result["settle_ns"] == pytest.approx(400, abs=3)


def test_the_slow_case_is_not_timed():
    # The slow channel's LNA settles 2 us after its vdd, inside its safe state.
    traces = bench_traces()
    time = traces["time"]
    traces[startup.node_name("vdd_slow", "lna_out")] = np.where(time < 4.2e-6, 0.5, 0.75)
    assert startup.figures(traces)["settle_ns"] == 0.0


def test_the_wider_gate_band_is_used_for_the_switch_gates():
    # 30 mV of ripple on a 3.3 V gate sits inside its 50 mV band.
    traces = bench_traces()
    time = traces["time"]
    traces[startup.node_name("vddhv_first", "shu_g")] = 3.3 + 0.03 * np.sin(2 * math.pi * 5e6 * time)
    assert startup.figures(traces)["settle_ns"] == 0.0


# Safe state

@pytest.mark.parametrize("worse_case", list(startup.CASES))
def test_safe_channels_pass_with_the_worst_of_every_case(worse_case):
    traces = bench_traces()
    for case in startup.CASES:
        scale = 2 if case == worse_case else 1
        traces[startup.node_name(case, "shu_g")] -= scale * 10e-3
        traces[startup.node_name(case, "ser_g")] += scale * 15e-3
        traces[startup.node_name(case, "lna_out")] -= scale * 1.5e-3
    result, faults = startup.safe_state(traces)
    assert faults == []
    assert result["shu_g_drop_mv"] == pytest.approx(20.0, rel=1e-6)
    assert result["ser_g_mv"] == pytest.approx(30.0, rel=1e-6)
    assert result["bias_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_the_state_is_read_over_the_final_span_alone():
    # Wrong until 0.3 us before the end, right after it.
    traces = bench_traces()
    time = traces["time"]
    name = startup.node_name("vdd_slow", "ser_g")
    traces[name] = np.where(time < STOP - 0.3e-6, 3.3, 0.0)
    assert startup.safe_state(traces)[1] == []
    traces[name] = np.where(time < STOP - 0.1e-6, 0.0, 3.3)
    assert startup.safe_state(traces)[1] != []


@pytest.mark.parametrize("case", list(startup.CASES))
@pytest.mark.parametrize("node, value", [
    ("shu_g", 3.3 - 60e-3),
    ("shu_g", 0.0),
    ("ser_g", 60e-3),
    ("ser_g", 3.3),
    ("lna_out", 0.75 + 6e-3),
    ("lna_out", 0.75 - 6e-3),
])
def test_each_node_out_of_its_state_fails(case, node, value, tmp_path, capsys):
    traces = bench_traces()
    time = traces["time"]
    traces[startup.node_name(case, node)] = np.full_like(time, value)
    _, faults = startup.safe_state(traces)
    assert len(faults) == 1
    assert case in faults[0] and node in faults[0]

    # The command still exits 0, and the row fails on the settling time,
    # which spans the whole trace.
    code, figures, errors = run_command(write_traces(tmp_path / "startup.txt", traces), capsys)
    assert code == 0
    assert figures["safe_state"] == 0
    assert figures["settle_ns"] == pytest.approx(1e9 * time[-1], rel=1e-6)
    assert figures["settle_ns"] > 1000
    assert case in errors and node in errors


def test_safe_channels_pass_through_the_command(tmp_path, capsys):
    code, figures, _ = run_command(write_traces(tmp_path / "startup.txt", bench_traces()), capsys)
    assert code == 0
    assert figures["safe_state"] == 1
    assert figures["settle_ns"] == 0
    assert figures["bias_error_mv"] == 0
    assert figures["vdd_first_rails_ns"] == pytest.approx(2209.9, abs=1)
    assert figures["vddhv_first_rails_ns"] == pytest.approx(1209.9, abs=1)
    assert figures["vdd_slow_rails_ns"] == pytest.approx(4170, abs=1)


# Inputs

@pytest.mark.parametrize("name", ["v(vhv_a)", "v(vdd_c)", "v(xvddhv_first.shu_g)",
                                  "v(xvdd_slow.lna_in)"])
def test_missing_trace_fails(name, tmp_path):
    traces = bench_traces()
    del traces[name]
    with pytest.raises(measure.MeasureError, match="missing"):
        startup.safe_state(traces)
        startup.figures(traces)
    assert startup.main([write_traces(tmp_path / "startup.txt", traces)]) == 1


def test_a_trace_of_the_two_channel_bench_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        startup.safe_state(measure.read_traces(CASES / "startup_no_vhv.txt"))
    assert startup.main([str(CASES / "startup_no_vhv.txt")]) == 1


def test_startup_command_fails_on_a_truncated_file():
    with pytest.raises(measure.MeasureError):
        measure.read_traces(CASES / "startup_truncated.txt")
    assert startup.main([str(CASES / "startup_truncated.txt")]) == 1


def test_startup_command_fails_on_a_garbled_file():
    assert startup.main([str(CASES / "echo_garbled.txt")]) == 1


def test_startup_command_fails_on_a_missing_file():
    assert startup.main([str(CASES / "no_such_file.txt")]) == 1
