# -----------------------------------------------------------------------------
#  test_col_echo.py    Known answers for the column's transient figures
# -----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from loirx import col_echo, measure

CASES = pathlib.Path(__file__).parent / "cases"
F = 2.4e6
PERIOD = 1 / 19.2e6
LOG = CASES / "col_run.txt"


def uneven_time(stop, seed=1):
    """An uneven time grid, as ngspice's variable step gives."""
    steps = np.random.default_rng(seed).uniform(0.5e-9, 3e-9, int(stop / 1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write(path, time, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header="time " + " ".join(names), comments="")
    return path


def burst(time, start):
    return 1.8 * ((time > start) & (time < start + 4 / F)
                  & (np.sin(2 * math.pi * F * (time - start)) > 0))


def echo(time, start, amplitude=2e-4):
    at = start + 5.84e-6
    window = (time > at) & (time < at + 4 / F)
    return amplitude * np.sin(2 * math.pi * F * (time - at)) * window


def channel(time, vs, gain_db, level=1.3):
    return level - 10 ** (gain_db / 20) * np.interp(time - 25e-9, time, vs)


def ring(time, start, amplitude):
    """A steady 2.4 MHz ring from the burst end, cut 3.5 us later."""
    end = start + 4 / F
    after = (time > end) & (time < end + 3.5e-6)
    return amplitude * np.sin(2 * math.pi * F * (time - end)) * after


# Column echo

def echo_frame(path, wake_tau=50e-9, names=None):
    time = uneven_time(11.5e-6)
    start = 1.8e-6
    select = 1.0e-6
    vs = echo(time, start)
    out = channel(time, vs, 20.0) + ring(time, start, 2e-3)
    lna_out = np.where(time > select,
                       0.8 - 0.5 * np.exp(-(time - select) / wake_tau), 0.3)
    columns = {
        "v(tx)":                burst(time, start),
        "v(row_sel0)":          1.8 * (time > select),
        "v(vs0)":               vs,
        "v(out)":               out,
        "v(xcol.xpx0.lna_out)": lna_out,
    }
    if names is not None:
        columns = {name: columns[name] for name in names}
    return write(path, time, columns)


def test_echo_gain_recovery_and_wake(tmp_path):
    traces = measure.read_traces(echo_frame(tmp_path / "col_echo.txt"))
    result = col_echo.echo_figures(traces, 0.9)
    assert result["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert result["delay_ns"] == pytest.approx(25.0, abs=2.0)
    assert result["recovery_mv"] == pytest.approx(2.0, rel=0.01)

    # 0.5 V settling with 50 ns to 10 mV
    settle = 50e-9 * math.log(0.5 / 0.01)
    assert result["wake_settle_ns"] == pytest.approx(settle * 1e9, abs=3.5)
    assert result["wake_margin_ns"] == pytest.approx((0.8e-6 - settle) * 1e9, abs=3.5)


def test_wake_past_the_burst_start_gives_a_negative_margin(tmp_path):
    # With 250 ns the band is reached 978 ns after the select, past the burst.
    traces = measure.read_traces(echo_frame(tmp_path / "col_echo.txt", wake_tau=250e-9))
    result = col_echo.echo_figures(traces, 0.9)
    settle = 250e-9 * math.log(0.5 / 0.01)
    assert result["wake_margin_ns"] == pytest.approx((0.8e-6 - settle) * 1e9, abs=3.5)
    assert result["wake_margin_ns"] < 0


def test_echo_without_the_lna_trace_fails(tmp_path):
    path = echo_frame(tmp_path / "col_echo.txt",
                      names=("v(tx)", "v(row_sel0)", "v(vs0)", "v(out)"))
    with pytest.raises(measure.MeasureError, match="lna_out"):
        col_echo.echo_figures(measure.read_traces(path), 0.9)


def test_echo_case_without_the_lna_trace_fails():
    traces = measure.read_traces(CASES / "col_echo_no_lna.txt")
    with pytest.raises(measure.MeasureError, match="lna_out"):
        col_echo.echo_figures(traces, 0.9)


def test_echo_command_fails_on_a_garbled_file():
    assert col_echo.main(["echo", str(CASES / "col_echo_garbled.txt"),
                          "--log", str(LOG)]) == 1


def test_echo_command_prints_the_cpu_time(tmp_path, capsys):
    path = echo_frame(tmp_path / "col_echo.txt")
    assert col_echo.main(["echo", str(path), "--log", str(LOG)]) == 0
    assert "transient_cpu_s = 18.75" in capsys.readouterr().out


def test_echo_command_without_a_cpu_time_fails(tmp_path):
    path = echo_frame(tmp_path / "col_echo.txt")
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 8942\n")
    assert col_echo.main(["echo", str(path), "--log", str(log)]) == 1


def test_row_selected_after_the_burst_fails(tmp_path):
    time = uneven_time(11.5e-6)
    traces = measure.read_traces(echo_frame(tmp_path / "col_echo.txt"))
    traces["v(row_sel0)"] = np.interp(traces["time"], time, 1.8 * (time > 2e-6))
    with pytest.raises(measure.MeasureError, match="after the burst"):
        col_echo.echo_figures(traces, 0.9)


# Two frames

def two_frames(path, first_db, second_db, starts=(1.8e-6, 16.9e-6)):
    time = uneven_time(26.6e-6, seed=3)
    tx = sum(burst(time, start) for start in starts)
    vs0 = echo(time, starts[0])
    vs3 = echo(time, starts[-1]) if len(starts) > 1 else np.zeros_like(time)
    out = 1.3 + (channel(time, vs0, first_db, 0.0) + channel(time, vs3, second_db, 0.0))
    out = out + ring(time, starts[0], 3e-3)
    if len(starts) > 1:
        out = out + ring(time, starts[-1], 1e-3)
    return write(path, time, {"v(tx)": tx, "v(vs0)": vs0, "v(vs3)": vs3, "v(out)": out})


@pytest.mark.parametrize("first_db, second_db", [(20.0, 20.3), (20.3, 20.0)])
def test_frames_difference_in_both_orders(tmp_path, first_db, second_db):
    path = two_frames(tmp_path / "col_frames.txt", first_db, second_db)
    result = col_echo.frames_figures(measure.read_traces(path), 0.9)
    assert result["first_gain_db"] == pytest.approx(first_db, abs=0.05)
    assert result["gain_db"] == pytest.approx(second_db, abs=0.05)
    assert result["gain_step_db"] == pytest.approx(second_db - first_db, abs=0.02)

    assert result["first_recovery_mv"] == pytest.approx(3.0, rel=0.01)
    assert result["recovery_mv"] == pytest.approx(1.0, rel=0.01)
    assert result["recovery_step_mv"] == pytest.approx(-2.0, rel=0.02)


def test_one_frame_where_two_are_expected_fails(tmp_path):
    path = two_frames(tmp_path / "col_frames.txt", 20.0, 20.0, starts=(1.8e-6,))
    with pytest.raises(measure.MeasureError, match="two are expected"):
        col_echo.frames_figures(measure.read_traces(path), 0.9)


def test_frames_without_the_second_source_fails(tmp_path):
    path = two_frames(tmp_path / "col_frames.txt", 20.0, 20.0)
    traces = measure.read_traces(path)
    del traces["v(vs3)"]
    with pytest.raises(measure.MeasureError, match="vs3"):
        col_echo.frames_figures(traces, 0.9)


# Isolation

def isolation_frame(path, quiet_pixel, leak=2e-6, gain_db=20.0):
    time = uneven_time(5.5e-6, seed=4)
    neighbour = (time > 1e-6) & (time < 1e-6 + 4 / F)
    selected = (time > 3.5e-6) & (time < 3.5e-6 + 4 / F)
    tone = np.sin(2 * math.pi * F * time)
    columns = {"v(vs0)": 2e-4 * tone * selected}
    for pixel in range(1, 8):
        amplitude = 1e-4 if pixel == quiet_pixel else 2e-4
        columns[f"v(vs{pixel})"] = amplitude * tone * neighbour

    # Both outputs carry the same drift and the same selected echo
    drift = 1.3 + 2e3 * time + 1e-3 * np.exp(-time / 0.3e-6)
    common = drift + channel(time, columns["v(vs0)"], gain_db, 0.0)
    columns["v(out_ring)"] = common + leak * tone * neighbour
    columns["v(out_quiet)"] = common
    return write(path, time, columns)


@pytest.mark.parametrize("quiet_pixel", [1, 7])
def test_isolation_against_the_quietest_neighbour(tmp_path, quiet_pixel):
    path = isolation_frame(tmp_path / "col_isolation.txt", quiet_pixel)
    result = col_echo.isolation_figures(measure.read_traces(path))
    assert result["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert result["neighbour_uv"] == pytest.approx(100.0, rel=1e-3)
    assert result["leak_uv"] == pytest.approx(2.0, rel=0.02)
    # 2 uV from 100 uV is -34 dB, so 54 dB below a gain of 20 dB
    assert result["isolation_db"] == pytest.approx(20.0 + 20 * math.log10(50), abs=0.2)


def test_isolation_without_a_neighbour_trace_fails(tmp_path):
    path = isolation_frame(tmp_path / "col_isolation.txt", 1)
    traces = measure.read_traces(path)
    del traces["v(vs5)"]
    with pytest.raises(measure.MeasureError, match="vs5"):
        col_echo.isolation_figures(traces)


def test_isolation_without_neighbour_tones_fails(tmp_path):
    path = isolation_frame(tmp_path / "col_isolation.txt", 1)
    traces = measure.read_traces(path)
    traces["v(vs2)"] = np.zeros_like(traces["time"])
    with pytest.raises(measure.MeasureError, match="neighbours"):
        col_echo.isolation_figures(traces)


# CPU time

def test_cpu_time_is_read_from_the_log():
    assert col_echo.transient_seconds(LOG) == pytest.approx(18.75)


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        col_echo.transient_seconds(tmp_path / "run.log")


def test_garbled_cpu_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = soon\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        col_echo.transient_seconds(log)


def test_flat_names_of_the_extracted_column_read_as_the_schematic_names():
    traces = {"time": np.arange(3.0), "v(xcol.xpx0_lna_out)": np.ones(3), "v(out)": np.zeros(3)}
    renamed = col_echo.schematic_names(traces)
    assert set(renamed) == {"time", "v(xcol.xpx0.lna_out)", "v(out)"}


def test_a_node_under_both_names_fails():
    traces = {"v(xcol.xpx0.lna_out)": np.ones(3), "v(xcol.xpx0_lna_out)": np.ones(3)}
    with pytest.raises(measure.MeasureError, match="both present"):
        col_echo.schematic_names(traces)
