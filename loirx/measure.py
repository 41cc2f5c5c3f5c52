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

def crossings(time, value, level, rising):
    """Times of every crossing of level in one direction, interpolated."""
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def first_crossing(time, value, level, rising=True):
    """Time of the first crossing of level, interpolated."""
    found = crossings(time, value, level, rising)
    if found.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g}")
    return found[0]


def last_crossing(time, value, level, start, stop, rising=False):
    """Time of the last crossing of level between start and stop, interpolated."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    found = crossings(time[mask], value[mask], level, rising)
    if found.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g} from {start:.4g} to {stop:.4g} s")
    return found[-1]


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


# Decaying ring

# The search runs over the ring's frequency, as a fraction of the nominal one,
# and its decay across the window, in nepers. The PMUT's ring is at its damped
# frequency, 2.6% under the burst's at Q 2.2, so the frequency is fitted.
RING_FREQUENCY_SPAN = 0.15
RING_DECAY_SPAN     = (-3.0, 10.0)
RING_GRID           = (31, 131)
RING_ZOOMS          = 6
RING_FLOOR          = 1e-6


def fit_ring(time, value, frequency, centre, start, stop):
    """Least-squares fit of a decaying ring on an offset and a slope.

    The model is c + s (t - centre) + exp(-(t - centre) / tau) (a cos + b sin)
    at a frequency near the given one. The linear terms are solved for each
    frequency and decay on a grid, which is then narrowed around the best.
    The samples are weighted by their time step.
    Returns (envelope at centre, offset at centre, tau in s, frequency in Hz).
    """
    if not start <= centre <= stop:
        raise MeasureError(f"fit centre {centre:.4g} s lies outside its window")
    mask = window(time, start, stop)
    span = stop - start
    x = (time[mask] - centre) / span
    y = value[mask]
    weight = np.sqrt(np.gradient(time[mask]) / np.mean(np.gradient(time[mask])))
    yw = y * weight

    def solve(ratio, decay):
        phase = 2 * math.pi * frequency * ratio * span * x
        envelope = np.exp(-decay * x)
        basis = np.column_stack([
            np.ones_like(x), x, envelope * np.cos(phase), envelope * np.sin(phase)])
        solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], yw, rcond=None)
        if rank < 4:
            raise MeasureError("ring fit is singular; the window is too short")
        residual = basis @ solution - y
        return float(np.sum(weight**2 * residual**2)), solution

    ratios = np.linspace(1 - RING_FREQUENCY_SPAN, 1 + RING_FREQUENCY_SPAN, RING_GRID[0])
    decays = np.linspace(*RING_DECAY_SPAN, RING_GRID[1])
    ratio_step = ratio_grid = ratios[1] - ratios[0]
    decay_step = decay_grid = decays[1] - decays[0]
    best = None
    for _ in range(RING_ZOOMS + 1):
        for ratio in ratios:
            for decay in decays:
                error, solution = solve(ratio, decay)
                if best is None or error < best[0]:
                    best = (error, ratio, decay, solution)
        _, ratio, decay, _ = best
        ratio_step /= 4
        decay_step /= 4
        ratios = ratio + ratio_step * np.arange(-4, 5)
        decays = decay + decay_step * np.arange(-4, 5)

    # A ring pinned to the edge of the search is not the one modelled. An
    # offset alone fits at any frequency, so only a ring above 1 uV and clear
    # of the residual counts.
    error, ratio, decay, (offset, _, cosine, sine) = best
    envelope = math.hypot(cosine, sine)
    edge = (abs(ratio - 1) > RING_FREQUENCY_SPAN - ratio_grid
            or not RING_DECAY_SPAN[0] + decay_grid < decay < RING_DECAY_SPAN[1] - decay_grid)
    residual = math.sqrt(error / np.sum(weight**2))
    if edge and envelope > max(10 * residual, RING_FLOOR):
        raise MeasureError(
            f"ring at {frequency * ratio:.4g} Hz, decay {decay:.3g} over the window, "
            f"lies at the edge of the fit's search")
    tau = span / decay if decay != 0 else math.inf
    return envelope, offset, tau, frequency * ratio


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

    A decaying ring is fitted over one period of frequency centred on the
    check. A single sample there can land on a zero crossing of the ring, so
    the worst phase is the offset's magnitude plus the ring's envelope at the
    check. A ring of constant amplitude would turn the decay into offset.
    Returns a dict of the worst phase, the envelope and the signed offset in
    mV, the ring's time constant in ns and its frequency in MHz.
    """
    half = 0.5 / frequency
    envelope, level, tau, ring = fit_ring(
        time, output, frequency, check_time, check_time - half, check_time + half)
    offset = level - mean_over(time, output, reference_start, reference_stop)
    return {
        "mv":          1e3 * (abs(offset) + envelope),
        "envelope_mv": 1e3 * envelope,
        "offset_mv":   1e3 * offset,
        "tau_ns":      1e9 * tau,
        "ring_mhz":    1e-6 * ring,
    }
