# -----------------------------------------------------------------------------
#  measure.py    Waveform measurements for the channel benches
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    """A trace that cannot give the figure asked of it."""


# Trace files

def run_folder_file(name):
    """A file in the bench's run folder, where signoff runs a post script."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def print_figures(program, compute):
    """Print each figure as name = value, or the error; returns the exit code."""
    try:
        result = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_traces(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite sample")

    traces = {name: rows[:, index] for index, name in enumerate(names)}
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return traces


def window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the trace "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 8:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds under 8 samples")
    return mask


# Edges

def first_crossing(time, value, level, rising=True):
    """Time of the first crossing of level, interpolated."""
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g}")
    i = edges[0]
    fraction = (level - value[i]) / (value[i + 1] - value[i])
    return time[i] + fraction * (time[i + 1] - time[i])


# Tone fit

def fit_tone(time, value, frequency, start, stop):
    """Least-squares fit of offset, slope, sine and cosine over a window.

    The samples are weighted by their time step, since ngspice steps unevenly.
    Returns (amplitude, phase in radians, offset, slope).
    """
    mask = window(time, start, stop)
    t = time[mask]
    y = value[mask]
    step = np.gradient(t)
    omega = 2 * math.pi * frequency
    centre = 0.5 * (start + stop)
    basis = np.column_stack([
        np.ones_like(t), t - centre, np.sin(omega * t), np.cos(omega * t)])
    weight = np.sqrt(step / step.mean())
    solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], y * weight, rcond=None)
    if rank < 4:
        raise MeasureError("tone fit is singular; the window is too short")
    offset, slope, sine, cosine = solution
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset, slope


def echo_gain_db(time, source, output, frequency, start, stop, inverting=False):
    """Gain from source to output at one frequency, drift removed.

    The output window is shifted by the channel's delay, which is taken from
    the phase of the two fits less the half period of an inverting channel.
    Returns (gain in dB, delay in s).
    """
    source_amplitude, source_phase, _, _ = fit_tone(time, source, frequency, start, stop)
    if source_amplitude <= 0:
        raise MeasureError("no tone at the source")
    _, output_phase, _, _ = fit_tone(time, output, frequency, start, stop)

    period = 1 / frequency
    inversion = math.pi if inverting else 0.0
    lag = (source_phase - output_phase - inversion) % (2 * math.pi)
    delay = lag / (2 * math.pi) * period
    output_amplitude, _, _, _ = fit_tone(
        time, output, frequency, start + delay, stop + delay)
    return 20 * math.log10(output_amplitude / source_amplitude), delay


# Recovery

def mean_over(time, value, start, stop):
    """Mean of value over a window, weighted by time step."""
    mask = window(time, start, stop)
    step = np.gradient(time[mask])
    return float(np.sum(value[mask] * step) / np.sum(step))


def recovery_point_mv(time, output, check_time, reference_start, reference_stop):
    """Output at check_time against its mean over the reference window, in mV."""
    if not time[0] <= check_time <= time[-1]:
        raise MeasureError(f"check time {check_time:.4g} s lies outside the trace")
    mean = mean_over(time, output, reference_start, reference_stop)
    return 1e3 * abs(np.interp(check_time, time, output) - mean)


def recovery_mv(time, output, frequency, check_time, reference_start, reference_stop):
    """Worst phase of the output at check_time against the reference mean, in mV.

    Offset and ring are fitted over one period of frequency centred on the
    check. A single sample there can land on a zero crossing of the ring, so
    the worst phase is the offset error plus the ring's amplitude.
    Returns (worst, offset error, ring amplitude).
    """
    half = 0.5 / frequency
    ring, _, offset, _ = fit_tone(
        time, output, frequency, check_time - half, check_time + half)
    mean = mean_over(time, output, reference_start, reference_stop)
    error = abs(offset - mean)
    return 1e3 * (error + ring), 1e3 * error, 1e3 * ring
