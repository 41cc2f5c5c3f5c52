# -----------------------------------------------------------------------------
#  test_measure.py    Known answers for the waveform measurements
# -----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from loirx import echo, measure

CASES = pathlib.Path(__file__).parent / "cases"
F = 2.4e6


def uneven_time(stop, seed=1):
    """An uneven time grid, as ngspice's variable step gives."""
    steps = np.random.default_rng(seed).uniform(0.5e-9, 3e-9, int(stop / 1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# Tone fit

def test_fit_recovers_amplitude_and_phase_on_a_ramp():
    time = uneven_time(4e-6)
    value = 0.8 + 2e3 * time + 3e-3 * np.sin(2 * math.pi * F * time + 0.7)
    amplitude, phase, offset, slope = measure.fit_tone(time, value, F, 1e-6, 1e-6 + 4 / F)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert slope == pytest.approx(2e3, rel=1e-3)


def test_ramp_is_not_counted_as_signal():
    # A drift of 0.85 mV over four cycles beside a 0.1 mV tone.
    time = uneven_time(4e-6)
    span = 4 / F
    value = 0.85e-3 * time / span + 1e-4 * np.sin(2 * math.pi * F * time)
    amplitude, _, _, _ = measure.fit_tone(time, value, F, 1e-6, 1e-6 + span)
    assert amplitude == pytest.approx(1e-4, rel=1e-2)


def test_gain_and_delay_of_an_inverting_channel():
    time = uneven_time(9e-6)
    delay = 30e-9
    source = 2e-4 * np.sin(2 * math.pi * F * time)
    output = 0.9 - 2e-3 * np.sin(2 * math.pi * F * (time - delay)) + 1e3 * time
    gain, found = measure.echo_gain_db(time, source, output, F, 6e-6, 6e-6 + 4 / F,
                                       inverting=True)
    assert gain == pytest.approx(20.0, abs=0.01)
    assert found == pytest.approx(delay, abs=1e-9)


def test_inversion_flag_changes_the_delay_by_half_a_period():
    time = uneven_time(9e-6)
    source = 2e-4 * np.sin(2 * math.pi * F * time)
    output = -2e-3 * np.sin(2 * math.pi * F * time)
    _, plain = measure.echo_gain_db(time, source, output, F, 6e-6, 6e-6 + 4 / F)
    _, inverted = measure.echo_gain_db(time, source, output, F, 6e-6, 6e-6 + 4 / F,
                                       inverting=True)
    assert plain == pytest.approx(0.5 / F, abs=1e-9)
    assert inverted == pytest.approx(0.0, abs=1e-9) or inverted == pytest.approx(1 / F, abs=1e-9)


def test_gain_is_not_symmetric_in_its_arguments():
    time = uneven_time(9e-6)
    small = 1e-4 * np.sin(2 * math.pi * F * time)
    large = 1e-3 * np.sin(2 * math.pi * F * time)
    up, _ = measure.echo_gain_db(time, small, large, F, 6e-6, 6e-6 + 4 / F)
    down, _ = measure.echo_gain_db(time, large, small, F, 6e-6, 6e-6 + 4 / F)
    assert up == pytest.approx(20.0, abs=0.01)
    assert down == pytest.approx(-20.0, abs=0.01)


def test_window_outside_the_trace_fails():
    time = uneven_time(2e-6)
    with pytest.raises(measure.MeasureError):
        measure.fit_tone(time, np.zeros_like(time), F, 1e-6, 3e-6)


# Edges and recovery

def test_first_crossing_picks_the_right_edge():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 0], float)
    assert measure.first_crossing(time, value, 0.9) == pytest.approx(1.5e-9)
    assert measure.first_crossing(time, value, 0.9, rising=False) == pytest.approx(3.5e-9)


def test_no_edge_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros_like(time), 0.9)


TAU = 0.29e-6
CHECK = 4e-6
REFERENCE = (7e-6, 7.3e-6)


def decaying_ring(time, envelope, offset, phase, frequency=F, tau=TAU):
    """A ring of the given envelope at the check on an offset, both cut at 5 us."""
    since = time - CHECK
    ring = envelope * np.exp(-since / tau) * np.cos(2 * math.pi * frequency * since + phase)
    return 0.8 + (offset + ring) * (time < 5e-6)


@pytest.mark.parametrize("frequency", [F, 2.34e6])
@pytest.mark.parametrize("phase", [0.0, 1.2, 2.5, -2.0])
@pytest.mark.parametrize("offset", [0.6e-3, -0.6e-3])
def test_recovery_reads_the_envelope_and_offset_of_a_decaying_ring(frequency, phase, offset):
    time = uneven_time(9e-6)
    output = decaying_ring(time, 2.4e-3, offset, phase, frequency)
    result = measure.recovery_mv(time, output, F, CHECK, *REFERENCE)
    assert result["envelope_mv"] == pytest.approx(2.4, rel=0.02)
    assert result["offset_mv"] == pytest.approx(1e3 * offset, abs=0.02)
    assert result["mv"] == pytest.approx(3.0, rel=0.02)
    assert result["tau_ns"] == pytest.approx(290, rel=0.03)
    assert result["ring_mhz"] == pytest.approx(frequency / 1e6, rel=3e-3)


@pytest.mark.parametrize("shift", [-0.2e-6, 0.2e-6])
def test_recovery_envelope_follows_the_check_in_both_directions(shift):
    time = uneven_time(9e-6)
    output = decaying_ring(time, 2.4e-3, 0.0, 0.7)
    result = measure.recovery_mv(time, output, F, CHECK + shift, *REFERENCE)
    assert result["envelope_mv"] == pytest.approx(2.4 * math.exp(-shift / TAU), rel=0.02)


def test_recovery_of_a_growing_ring_reads_its_envelope_and_sign_of_decay():
    time = uneven_time(9e-6)
    output = decaying_ring(time, 1.5e-3, 0.0, 0.3, tau=-0.6e-6)
    result = measure.recovery_mv(time, output, F, CHECK, *REFERENCE)
    assert result["envelope_mv"] == pytest.approx(1.5, rel=0.02)
    assert result["tau_ns"] == pytest.approx(-600, rel=0.03)


def test_recovery_of_a_constant_tone():
    time = uneven_time(9e-6)
    output = 0.8 + 2e-3 * np.sin(2 * math.pi * F * time + 0.4) * (time < 5e-6)
    result = measure.recovery_mv(time, output, F, CHECK, *REFERENCE)
    assert result["envelope_mv"] == pytest.approx(2.0, rel=2e-3)
    assert abs(result["offset_mv"]) < 2e-3
    assert abs(result["tau_ns"]) > 1e5
    assert result["mv"] == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("frequency", [1.9e6, 3.0e6])
def test_recovery_of_a_ring_outside_the_search_fails(frequency):
    time = uneven_time(9e-6)
    output = decaying_ring(time, 2.4e-3, 0.0, 0.3, frequency)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.recovery_mv(time, output, F, CHECK, *REFERENCE)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_an_offset_alone_in_either_sign(sign):
    time = uneven_time(9e-6)
    output = 0.8 + sign * 3e-3 * (time < 5e-6)
    result = measure.recovery_mv(time, output, F, CHECK, *REFERENCE)
    assert result["offset_mv"] == pytest.approx(sign * 3.0, rel=1e-3)
    assert result["envelope_mv"] < 1e-3
    assert result["mv"] == pytest.approx(3.0, rel=1e-3)


def test_recovery_of_a_settling_output():
    time = uneven_time(9e-6)
    output = 0.8 + 4e-3 * np.exp(-time / 1e-6)
    result = measure.recovery_mv(time, output, F, CHECK, *REFERENCE)
    expected = 4.0 * (math.exp(-4) - math.exp(-7.15))
    assert result["offset_mv"] == pytest.approx(expected, rel=2e-2)
    assert result["envelope_mv"] < 0.02 * expected


def test_single_point_sign_does_not_matter():
    time = uneven_time(9e-6)
    up = measure.recovery_point_mv(time, 0.8 + 3e-3 * (time > 5e-6), 4e-6, 7e-6, 7.3e-6)
    down = measure.recovery_point_mv(time, 0.8 - 3e-3 * (time > 5e-6), 4e-6, 7e-6, 7.3e-6)
    assert up == pytest.approx(3.0, rel=1e-6)
    assert down == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("check, reference", [
    (8.9e-6, (7e-6, 7.3e-6)),
    (0.1e-6, (7e-6, 7.3e-6)),
    (4e-6, (8.9e-6, 9.2e-6)),
    (4e-6, (-0.2e-6, 0.1e-6)),
])
def test_recovery_outside_the_trace_fails(check, reference):
    time = uneven_time(9e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery_mv(time, np.full_like(time, 0.8), F, check, *reference)


def test_recovery_on_too_few_samples_fails():
    # Seven samples in the period around the check.
    time = np.concatenate([np.linspace(0, 3.7e-6, 400), np.linspace(3.8e-6, 4.2e-6, 7),
                           np.linspace(4.3e-6, 9e-6, 400)])
    with pytest.raises(measure.MeasureError):
        measure.recovery_mv(time, np.full_like(time, 0.8), F, 4e-6, 7e-6, 7.3e-6)


def test_last_crossing_picks_the_last_fall():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 0], float)
    assert measure.last_crossing(time, value, 0.9, 0, 10e-9) == pytest.approx(7.5e-9)
    assert measure.last_crossing(time, value, 0.9, 0, 10e-9, rising=True) == pytest.approx(5.5e-9)
    assert measure.last_crossing(time, value, 0.9, 0, 6e-9) == pytest.approx(3.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.last_crossing(time, value, 0.9, 8e-9, 10e-9)


# Trace files

@pytest.mark.parametrize("name", ["echo_garbled.txt", "echo_short_row.txt"])
def test_garbled_trace_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_traces(CASES / name)


def test_missing_trace_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_traces(CASES / "no_such_file.txt")


def test_missing_column_fails_in_the_echo_figures():
    traces = measure.read_traces(CASES / "echo_no_vs.txt")
    with pytest.raises(measure.MeasureError):
        echo.figures(traces, 0.9)


def test_echo_command_fails_on_a_garbled_file(capsys):
    assert echo.main([str(CASES / "echo_garbled.txt")]) == 1


def synthetic_frame(path, periods=4):
    """A frame whose ring has 3 mV of envelope 2.5 us after the burst end."""
    time = uneven_time(11e-6)
    start = 1e-6
    tx = 1.8 * ((time > start) & (time < start + periods / F)
                & (np.sin(2 * math.pi * F * (time - start)) > 0))
    echo_at = start + 5.84e-6
    burst = (time > echo_at) & (time < echo_at + 4 / F)
    vs = 2e-4 * np.sin(2 * math.pi * F * (time - echo_at)) * burst
    out = 0.75 - 10 ** (19 / 20) * np.interp(time - 25e-9, time, vs)

    # Ring from SW2's release, 0.4 mV under the level before the echo
    check = start + 4 / F + 2.5e-6
    ringing = (time > start + 3.6e-6) & (time < start + 5.5e-6)
    out = out + ringing * (-0.4e-3 + 3e-3 * np.exp(-(time - check) / 0.3e-6)
                           * np.sin(2 * math.pi * 2.35e6 * (time - check) + 0.5))
    np.savetxt(path, np.column_stack([time, tx, vs, out]),
               header="time v(tx) v(vs) v(out)", comments="")
    return path


def test_echo_figures_on_a_synthetic_frame(tmp_path):
    result = echo.figures(measure.read_traces(synthetic_frame(tmp_path / "echo.txt")), 0.9)
    assert result["gain_db"] == pytest.approx(19.0, abs=0.1)
    assert result["delay_ns"] == pytest.approx(25.0, abs=2.0)
    assert result["last_edge_cycles"] == pytest.approx(28.0, abs=0.1)

    assert result["recovery_envelope_mv"] == pytest.approx(3.0, rel=0.02)
    assert result["recovery_offset_mv"] == pytest.approx(-0.4, abs=0.02)
    assert result["recovery_mv"] == pytest.approx(3.4, rel=0.02)
    assert result["recovery_tau_ns"] == pytest.approx(300, rel=0.03)

    # Half a period earlier from the last drive edge, 0.2 us earlier before
    # the check
    last_edge = 0.4 + 3.0 * math.exp(0.5 / F / 0.3e-6)
    early = 0.4 + 3.0 * math.exp(0.2e-6 / 0.3e-6)
    assert result["recovery_last_edge_mv"] == pytest.approx(last_edge, rel=0.02)
    assert result["recovery_early_mv"] == pytest.approx(early, rel=0.02)


def test_burst_longer_than_four_periods_fails(tmp_path):
    path = synthetic_frame(tmp_path / "echo.txt", periods=5)
    with pytest.raises(measure.MeasureError, match="four periods"):
        echo.figures(measure.read_traces(path), 0.9)


def test_echo_case_without_tx_fails():
    with pytest.raises(measure.MeasureError, match="v\\(tx\\)"):
        echo.figures(measure.read_traces(CASES / "echo_no_tx.txt"), 0.9)


def test_echo_command_fails_on_a_garbled_ring(capsys):
    assert echo.main([str(CASES / "echo_garbled_ring.txt")]) == 1


# Output level before the echo

def level_frame(path, names=("v(tx)", "v(vs)", "v(out)")):
    """A frame whose output sits at 1.25 V over the 0.3 us before the echo."""
    time = uneven_time(11e-6, seed=2)
    start = 1e-6
    tx = 1.8 * ((time > start) & (time < start + 1.6667e-6)
                & (np.sin(2 * math.pi * F * (time - start)) > 0))
    echo_at = start + 5.84e-6
    burst = (time > echo_at) & (time < echo_at + 4 / F)
    vs = 2e-4 * np.sin(2 * math.pi * F * (time - echo_at)) * burst
    out = 1.25 - 10 * np.interp(time - 25e-9, time, vs)

    # 40 mV higher until 0.1 us before the reference window
    out = out + 0.04 * (time < echo_at - 0.4e-6)
    columns = {"v(tx)": tx, "v(vs)": vs, "v(out)": out}
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header="time " + " ".join(names), comments="")
    return path


def test_echo_output_level_is_the_mean_before_the_echo(tmp_path):
    result = echo.figures(measure.read_traces(level_frame(tmp_path / "echo.txt")), 0.9)
    assert result["out_dc_v"] == pytest.approx(1.25, abs=1e-4)


def test_echo_output_level_without_an_output_trace_fails(tmp_path):
    path = level_frame(tmp_path / "echo.txt", names=("v(tx)", "v(vs)"))
    with pytest.raises(measure.MeasureError, match="v\\(out\\)"):
        echo.figures(measure.read_traces(path), 0.9)
