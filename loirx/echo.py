# -----------------------------------------------------------------------------
#  echo.py    Pulse-echo figures from the echo bench's traces
# -----------------------------------------------------------------------------

import argparse
import sys

from loirx import measure

# Frame timing
BURST_FREQUENCY = 2.4e6
BURST_PERIODS   = 4
ECHO_DELAY      = 5.84e-6
RECOVERY_CHECK  = 2.5e-6
REFERENCE_SPAN  = 0.3e-6


def figures(traces, tx_level):
    time = traces["time"]
    for name in ("v(tx)", "v(vs)", "v(out)"):
        if name not in traces:
            raise measure.MeasureError(f"trace {name} is missing")

    burst_start = measure.first_crossing(time, traces["v(tx)"], tx_level)
    burst_end = burst_start + BURST_PERIODS / BURST_FREQUENCY
    echo_start = burst_start + ECHO_DELAY
    echo_stop = echo_start + BURST_PERIODS / BURST_FREQUENCY

    # The channel inverts: the LNA does, the follower does not.
    gain, delay = measure.echo_gain_db(
        time, traces["v(vs)"], traces["v(out)"], BURST_FREQUENCY,
        echo_start, echo_stop, inverting=True)

    # Recovery at the worst phase of the ring
    # The bench's PMUT resonates at the burst frequency, so its ring is
    # fitted there.
    check = burst_end + RECOVERY_CHECK
    reference = (echo_start - REFERENCE_SPAN, echo_start)
    worst, offset, ring = measure.recovery_mv(
        time, traces["v(out)"], BURST_FREQUENCY, check, *reference)
    point = measure.recovery_point_mv(time, traces["v(out)"], check, *reference)
    level = measure.mean_over(time, traces["v(out)"], *reference)
    return {
        "gain_db":            gain,
        "delay_ns":           delay * 1e9,
        "recovery_mv":        worst,
        "recovery_offset_mv": offset,
        "recovery_ring_mv":   ring,
        "recovery_point_mv":  point,
        "out_dc_v":           level,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pulse-echo figures of the echo bench")
    parser.add_argument("traces", nargs="?", default=measure.run_folder_file("echo.txt"))
    parser.add_argument("--tx-level", type=float, default=0.9,
                        help="threshold on v(tx) for the burst start, V")
    args = parser.parse_args(argv)
    return measure.print_figures(
        "echo", lambda: figures(measure.read_traces(args.traces), args.tx_level))


if __name__ == "__main__":
    sys.exit(main())
