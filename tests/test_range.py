# -----------------------------------------------------------------------------
#  test_range.py    Known answers for the echo compression point
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from loirx import measure, range as echo_range

from test_measure import CASES, uneven_time

F            = 2.4e6
SLOT         = 4e-6
ECHO_AT      = 1.5e-6
SENSITIVITY  = 6.4e-6
GAIN         = 10 ** (20 / 20)
DELAY        = 4e-9

# A cubic amplifier v - c v^3 keeps 1 - 3 c A^2 / 4 of its small-signal
# gain at the fundamental, so 1 dB falls at A = sqrt(4 (1 - 10^-0.05) / 3c).
# The coefficient puts that at 32 mV at vs, which is 10 kPa peak-to-peak.
P1DB_PA = 10e3
CUBIC   = 4 * (1 - 10 ** (-1 / 20)) / (3 * (0.5 * P1DB_PA * SENSITIVITY) ** 2)


def echo_traces(pressures, cubic=CUBIC):
    """One echo a slot at each peak-to-peak pressure, through a cubic channel."""
    time = uneven_time(len(pressures) * SLOT, seed=3)
    slot = np.floor(time / SLOT).astype(int)
    local = time - slot * SLOT - ECHO_AT
    burst = (local >= 0) & (local < 4 / F)
    amplitude = 0.5 * np.asarray(pressures, float)[np.minimum(slot, len(pressures) - 1)]
    pressure = np.where(burst, amplitude * np.sin(2 * math.pi * F * local), 0.0)
    source = -0.035 + SENSITIVITY * pressure

    delayed = np.interp(time - DELAY, time, SENSITIVITY * pressure)
    output = 1.2 - GAIN * (delayed - cubic * delayed ** 3) + 200 * time
    return {"time": time, "v(p)": pressure, "v(vs)": source, "v(out)": output}


def write_traces(path, traces, names=("v(p)", "v(vs)", "v(out)")):
    columns = [traces["time"]] + [traces[name] for name in names]
    np.savetxt(path, np.column_stack(columns), header="time " + " ".join(names),
               comments="")
    return path


RISING = [67, 5000, 6300, 7080, 7940, 8910, 10000, 11220, 12590]


# Compression point

def test_cubic_channel_compresses_at_its_known_pressure():
    result = echo_range.figures(echo_traces(RISING))
    assert result["p1db_pa"] == pytest.approx(P1DB_PA, rel=0.02)
    assert result["small_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result["small_echo_pa"] == pytest.approx(67, rel=1e-3)
    assert result["largest_echo_pa"] == pytest.approx(12590, rel=1e-3)


def test_falling_schedule_gives_the_same_point():
    rising = echo_range.figures(echo_traces(RISING))
    falling = echo_range.figures(echo_traces(RISING[::-1]))
    assert falling["p1db_pa"] == pytest.approx(rising["p1db_pa"], rel=1e-3)
    assert falling["small_echo_pa"] == pytest.approx(67, rel=1e-3)


def test_echoes_come_back_by_rising_pressure():
    echoes = echo_range.echo_gains(echo_traces([8000, 67, 3000]))
    assert [round(p) for p, _ in echoes] == [67, 3000, 8000]
    assert echoes[0][1] > echoes[1][1] > echoes[2][1]


def test_interpolation_in_log_pressure():
    # 19 dB lies halfway between 19.5 and 18.5 dB, so at the geometric mean.
    echoes = [(100.0, 20.0), (200.0, 19.5), (400.0, 18.5)]
    assert echo_range.compression_point(echoes) == pytest.approx(math.sqrt(200 * 400))


def test_first_fall_through_1_db_is_taken():
    # A rise above the reference must not count, and neither may a later
    # recovery past the point.
    echoes = [(100.0, 20.0), (200.0, 20.4), (400.0, 18.6), (800.0, 19.5), (1600.0, 17.0)]
    expected = math.exp(math.log(200) + (20.4 - 19.0) / (20.4 - 18.6) * math.log(2))
    assert echo_range.compression_point(echoes) == pytest.approx(expected)


def test_reference_is_the_smallest_echo_not_the_largest_gain():
    echoes = [(100.0, 19.0), (200.0, 21.0), (400.0, 17.0)]
    assert echo_range.compression_point(echoes) == pytest.approx(
        math.exp(math.log(200) + (21.0 - 18.0) / 4.0 * math.log(2)))


# Failures

def test_linear_channel_has_no_point_and_fails():
    with pytest.raises(measure.MeasureError, match="no 1 dB"):
        echo_range.figures(echo_traces(RISING, cubic=0.0))


def test_too_few_echoes_fail():
    with pytest.raises(measure.MeasureError):
        echo_range.figures(echo_traces([67, 10000]))


def test_no_echo_fails():
    traces = echo_traces(RISING)
    traces["v(p)"] = np.zeros_like(traces["time"])
    with pytest.raises(measure.MeasureError):
        echo_range.figures(traces)


@pytest.mark.parametrize("name", ["v(p)", "v(vs)", "v(out)"])
def test_missing_trace_fails(name):
    traces = echo_traces(RISING)
    del traces[name]
    with pytest.raises(measure.MeasureError):
        echo_range.figures(traces)


def test_missing_pressure_column_in_a_file_fails():
    with pytest.raises(measure.MeasureError):
        echo_range.figures(measure.read_traces(CASES / "range_no_p.txt"))


def test_command_fails_on_a_garbled_or_missing_file(capsys):
    assert echo_range.main([str(CASES / "range_garbled.txt")]) == 1
    assert echo_range.main([str(CASES / "no_such_range.txt")]) == 1


def test_command_prints_the_point(tmp_path, capsys):
    path = write_traces(tmp_path / "range.txt", echo_traces(RISING))
    assert echo_range.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_pa"]) == pytest.approx(P1DB_PA, rel=0.02)
