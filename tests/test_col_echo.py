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


def decaying_ring(time, start, envelope, offset, tau=0.29e-6):
    """A 2.35 MHz ring from SW2's release on an offset, given at the check."""
    end = start + 4 / F
    check = end + 2.5e-6
    after = (time > end + 2.0e-6) & (time < end + 3.5e-6)
    since = time - check
    ring = envelope * np.exp(-since / tau) * np.cos(2 * math.pi * 2.35e6 * since + 0.8)
    return (offset + ring) * after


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


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3])
def test_echo_recovery_reads_a_decaying_ring_at_the_four_period_end(tmp_path, offset):
    path = echo_frame(tmp_path / "col_echo.txt")
    traces = measure.read_traces(path)
    time = traces["time"]
    traces["v(out)"] = channel(time, traces["v(vs0)"], 20.0) + decaying_ring(
        time, 1.8e-6, 2.4e-3, offset)
    result = col_echo.echo_figures(traces, 0.9)
    assert result["last_edge_cycles"] == pytest.approx(28.0, abs=0.1)
    assert result["recovery_envelope_mv"] == pytest.approx(2.4, rel=0.02)
    assert result["recovery_offset_mv"] == pytest.approx(1e3 * offset, abs=0.02)
    assert result["recovery_mv"] == pytest.approx(2.9, rel=0.02)
    assert result["recovery_tau_ns"] == pytest.approx(290, rel=0.03)
    assert result["recovery_last_edge_mv"] == pytest.approx(
        0.5 + 2.4 * math.exp(0.5 / F / 0.29e-6), rel=0.02)
    assert result["recovery_early_mv"] == pytest.approx(
        0.5 + 2.4 * math.exp(0.2e-6 / 0.29e-6), rel=0.02)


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


@pytest.mark.parametrize("first, second", [((3e-3, -0.4e-3), (1e-3, 0.6e-3)),
                                           ((1e-3, 0.6e-3), (3e-3, -0.4e-3))])
def test_frames_decaying_rings_in_both_orders(tmp_path, first, second):
    starts = (1.8e-6, 16.9e-6)
    traces = measure.read_traces(two_frames(tmp_path / "col_frames.txt", 20.0, 20.0))
    time = traces["time"]
    traces["v(out)"] = 1.3 + channel(time, traces["v(vs0)"], 20.0, 0.0) + channel(
        time, traces["v(vs3)"], 20.0, 0.0)
    traces["v(out)"] += decaying_ring(time, starts[0], *first)
    traces["v(out)"] += decaying_ring(time, starts[1], *second)
    result = col_echo.frames_figures(traces, 0.9)
    assert result["first_recovery_envelope_mv"] == pytest.approx(1e3 * first[0], rel=0.02)
    assert result["first_recovery_offset_mv"] == pytest.approx(1e3 * first[1], abs=0.02)
    assert result["recovery_envelope_mv"] == pytest.approx(1e3 * second[0], rel=0.02)
    assert result["recovery_offset_mv"] == pytest.approx(1e3 * second[1], abs=0.02)
    step = 1e3 * (sum(map(abs, second)) - sum(map(abs, first)))
    assert result["recovery_step_mv"] == pytest.approx(step, rel=0.02)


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


# Reset in the receive window

RESET_AT = 1.0e-6


def ramp(time, start, span, low, high):
    """A straight edge from low to high over span, starting at start."""
    return low + (high - low) * np.clip((time - start) / span, 0.0, 1.0)


def reset_frame(path, steps=(10e-9, 110e-9, 220e-9, 270e-9), gate_delay=5e-9, series_span=10e-9,
                lna_tau=100e-9, shunt_end=3.28, series_end=0.01, bias_end=3e-3, drop=()):
    """Pins and far-pixel nodes around a reset at 1 us.

    steps are the series off, shunt on, SW2 closed and row release instants
    after the reset. Each SW1 gate starts its swing gate_delay after its pin,
    ser_g over series_span and shu_g over 10 ns. lna_out, 0.35 V above
    lna_in, closes on it with lna_tau from SW2 and steps by bias_end at the
    row release, where lna_in starts a slow drift of 20 mV/us.
    """
    time = uneven_time(3.0e-6, seed=5)
    series, shunt, sw2, release = (RESET_AT + step for step in steps)
    lna_in = 0.85 - 2e4 * np.clip(time - release, 0.0, None)
    closing = np.exp(-np.clip(time - sw2, 0.0, None) / lna_tau)
    lna_out = lna_in + 0.35 * closing + bias_end * (time > release)
    columns = {
        "v(vddhv)":             np.full_like(time, 3.3),
        "v(rst_n)":             ramp(time, RESET_AT, 1e-9, 1.8, 0.0),
        "v(series_on)":         ramp(time, series, 0.2e-9, 1.8, 0.0),
        "v(shunt_on)":          ramp(time, shunt, 0.2e-9, 0.0, 1.8),
        "v(reset_on)":          ramp(time, sw2, 0.2e-9, 0.0, 1.8),
        "v(row_sel0)":          ramp(time, release, 0.2e-9, 1.8, 0.0),
        "v(xcol.xpx0_ser_g)":   ramp(time, series + gate_delay, series_span, 3.3, series_end),
        "v(xcol.xpx0_shu_g)":   ramp(time, shunt + gate_delay, 10e-9, 0.0, shunt_end),
        "v(xcol.xpx0_lna_in)":  lna_in,
        "v(xcol.xpx0_lna_out)": lna_out,
    }
    for name in drop:
        del columns[name]
    return write(path, time, columns)


def reset_traces(path, **options):
    return col_echo.schematic_names(measure.read_traces(reset_frame(path, **options)))


def test_reset_in_order_has_no_overlap(tmp_path):
    result = col_echo.reset_figures(reset_traces(tmp_path / "col_reset.txt"), 0.9)
    assert result["overlap_ns"] == 0
    assert result["out_of_order"] == 0
    # rst_n crosses 0.9 V 0.5 ns into its fall, each pin 0.1 ns into its edge
    for name, step in (("series_off", 10), ("shunt_on", 110), ("sw2_closed", 220),
                       ("row_release", 270)):
        assert result[f"{name}_ns"] == pytest.approx(step - 0.4, abs=1.5)

    assert result["shu_g_drop_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["ser_g_mv"] == pytest.approx(10.0, abs=0.1)
    assert result["bias_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["safe_state"] == 1

    # lna_out less lna_in enters its 5 mV band 100 ns x ln(0.35 / 0.005)
    # after SW2 closes, while lna_in itself never settles
    assert result["settle_ns"] == pytest.approx(220 + 100 * math.log(70) - 0.5, abs=2)


def test_reset_on_one_edge_overlaps_and_is_out_of_order(tmp_path):
    # Both gates start together: ser_g stays above 0.5 V for 8.48 ns and
    # shu_g is above it after 1.52 ns.
    traces = reset_traces(tmp_path / "col_reset.txt", steps=(10e-9, 10e-9, 10e-9, 10e-9))
    result = col_echo.reset_figures(traces, 0.9)
    assert result["overlap_ns"] == pytest.approx(10 * (2.8 - 0.5) / 3.3, abs=0.2)
    assert result["out_of_order"] == 3


@pytest.mark.parametrize("steps, late", [
    ((110e-9, 10e-9, 220e-9, 270e-9), 1),
    ((10e-9, 220e-9, 110e-9, 270e-9), 1),
    ((10e-9, 110e-9, 270e-9, 220e-9), 1),
])
def test_reset_steps_exchanged_are_out_of_order(tmp_path, steps, late):
    result = col_echo.reset_figures(reset_traces(tmp_path / "col_reset.txt", steps=steps), 0.9)
    assert result["out_of_order"] == late


def test_shunt_closing_before_the_series_switch_opens_overlaps(tmp_path):
    traces = reset_traces(tmp_path / "col_reset.txt", steps=(110e-9, 10e-9, 220e-9, 270e-9))
    result = col_echo.reset_figures(traces, 0.9)
    # shu_g is above 0.5 V from 16.52 ns, ser_g until 123.48 ns
    assert result["overlap_ns"] == pytest.approx(123.485 - 16.515, abs=0.2)


@pytest.mark.parametrize("series_span, slowest", [(10e-9, "lna"), (1e-6, "ser_g")])
def test_reset_settling_is_the_slowest_node(tmp_path, series_span, slowest):
    traces = reset_traces(tmp_path / "col_reset.txt", series_span=series_span)
    result = col_echo.reset_figures(traces, 0.9)
    if slowest == "lna":
        expected = 220 + 100 * math.log(70) - 0.5
    else:
        # ser_g falls 3.29 V in 1 us from 15 ns after the reset, and is within
        # 50 mV of its end 15.2 ns before the ramp ends
        expected = 15 + 1000 * (1 - 0.05 / 3.29) - 0.5
    assert result["settle_ns"] == pytest.approx(expected, abs=4)


def test_reset_shunt_short_of_the_rail_is_not_safe(tmp_path):
    traces = reset_traces(tmp_path / "col_reset.txt", shunt_end=3.2)
    result = col_echo.reset_figures(traces, 0.9)
    assert result["shu_g_drop_mv"] == pytest.approx(100.0, abs=0.1)
    assert result["safe_state"] == 0


def test_reset_bias_error_over_5_mv_is_not_safe(tmp_path):
    traces = reset_traces(tmp_path / "col_reset.txt", bias_end=-8e-3)
    result = col_echo.reset_figures(traces, 0.9)
    assert result["bias_error_mv"] == pytest.approx(8.0, abs=0.05)
    assert result["safe_state"] == 0


def test_reset_without_the_shunt_gate_fails(tmp_path):
    traces = reset_traces(tmp_path / "col_reset.txt", drop=("v(xcol.xpx0_shu_g)",))
    with pytest.raises(measure.MeasureError, match="shu_g"):
        col_echo.reset_figures(traces, 0.9)


def test_reset_with_a_pin_that_never_moves_fails(tmp_path):
    traces = reset_traces(tmp_path / "col_reset.txt")
    traces["v(reset_on)"] = np.full_like(traces["time"], 1.8)
    with pytest.raises(measure.MeasureError, match="reset_on"):
        col_echo.reset_figures(traces, 0.9)


def test_reset_command_fails_on_a_garbled_file():
    assert col_echo.main(["reset", str(CASES / "col_reset_garbled.txt"),
                          "--log", str(LOG)]) == 1


def test_reset_command_prints_its_figures(tmp_path, capsys):
    path = reset_frame(tmp_path / "col_reset.txt")
    assert col_echo.main(["reset", str(path), "--log", str(LOG)]) == 0
    printed = capsys.readouterr().out
    assert "overlap_ns = 0\n" in printed
    assert "safe_state = 1\n" in printed
    assert "transient_cpu_s = 18.75" in printed
