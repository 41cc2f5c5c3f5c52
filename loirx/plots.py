# -----------------------------------------------------------------------------
#  plots.py    Datasheet plots from bench traces
# -----------------------------------------------------------------------------

import argparse
import sys

from loirx import echo, measure


def echo_frame(traces, path):
    """Pulse-echo frame: pulser drive, PMUT source and channel output."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = traces["time"] * 1e6
    burst = measure.first_crossing(traces["time"], traces["v(tx)"], 0.9) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    axes[0].plot(time, traces["v(tx)"], linewidth=0.8)
    axes[0].set_ylabel("tx (V)")
    # vs is shown against its level at the echo's arrival, since the series
    # switch's step leaves it 40 mV off ground.
    echo_at = burst + 1e6 * echo.ECHO_DELAY
    level = traces["v(vs)"][time.searchsorted(echo_at)]
    axes[1].plot(time, 1e3 * (traces["v(vs)"] - level), linewidth=0.8)
    axes[1].set_ylabel("vs change (mV)")
    axes[1].set_ylim(-0.5, 0.5)
    axes[2].plot(time, traces["v(out)"], linewidth=0.8)
    axes[2].set_ylabel("out (V)")
    late = traces["time"] > (burst + 3.0) * 1e-6
    low, high = traces["v(out)"][late].min(), traces["v(out)"][late].max()
    axes[2].set_ylim(low - 0.004, high + 0.004)
    for axis in axes:
        axis.axvline(echo_at, color="grey", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("traces", help="echo.txt written by the echo bench")
    parser.add_argument("output", help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        echo_frame(measure.read_traces(args.traces), args.output)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
