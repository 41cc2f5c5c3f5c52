# -----------------------------------------------------------------------------
#  range.py    Echo compression from the range bench's traces
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from loirx import measure

ECHO_FREQUENCY  = 2.4e6
COMPRESSION_DB  = 1.0
MINIMUM_ECHOES  = 3


def echo_windows(time, pressure):
    """Start and stop of every echo, from the samples where pressure is nonzero."""
    active = np.nonzero(pressure != 0)[0]
    if active.size == 0:
        raise measure.MeasureError("no echo in the pressure trace")

    # A sine sampled on its zero crossing is still one echo, so only a gap of
    # half a period or more splits two echoes.
    gaps = np.nonzero(np.diff(time[active]) > 0.5 / ECHO_FREQUENCY)[0]
    firsts = np.concatenate([[active[0]], active[gaps + 1]])
    lasts = np.concatenate([active[gaps], [active[-1]]])
    return [(time[first], time[last]) for first, last in zip(firsts, lasts)]


def echo_gains(traces):
    """Pressure peak-to-peak and gain in dB of each echo, by rising pressure."""
    for name in ("v(p)", "v(vs)", "v(out)"):
        if name not in traces:
            raise measure.MeasureError(f"trace {name} is missing")
    time = traces["time"]

    echoes = []
    for start, stop in echo_windows(time, traces["v(p)"]):
        amplitude, _, _, _ = measure.fit_tone(
            time, traces["v(p)"], ECHO_FREQUENCY, start, stop)
        gain, _ = measure.echo_gain_db(
            time, traces["v(vs)"], traces["v(out)"], ECHO_FREQUENCY,
            start, stop, inverting=True)
        echoes.append((2 * amplitude, gain))
    if len(echoes) < MINIMUM_ECHOES:
        raise measure.MeasureError(
            f"{len(echoes)} echoes found, at least {MINIMUM_ECHOES} needed")
    return sorted(echoes)


def compression_point(echoes):
    """Pressure at which the gain has fallen 1 dB below the smallest echo's.

    The first echo past the point and the one below it are interpolated
    linearly in gain against log pressure.
    """
    reference = echoes[0][1]
    target = reference - COMPRESSION_DB
    for (low_p, low_gain), (high_p, high_gain) in zip(echoes, echoes[1:]):
        if high_gain <= target:
            fraction = (low_gain - target) / (low_gain - high_gain)
            return math.exp(math.log(low_p) + fraction * math.log(high_p / low_p))
    raise measure.MeasureError(
        f"gain falls {reference - echoes[-1][1]:.3g} dB at most, up to "
        f"{echoes[-1][0]:.4g} Pa, so no {COMPRESSION_DB:g} dB compression point")


def figures(traces):
    echoes = echo_gains(traces)
    point = compression_point(echoes)
    return {
        "small_gain_db":   echoes[0][1],
        "small_echo_pa":   echoes[0][0],
        "largest_echo_pa": echoes[-1][0],
        "p1db_pa":         point,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Echo compression of the range bench")
    parser.add_argument("traces", nargs="?", default=measure.run_folder_file("range.txt"))
    args = parser.parse_args(argv)
    return measure.print_figures(
        "range", lambda: figures(measure.read_traces(args.traces)))


if __name__ == "__main__":
    sys.exit(main())
