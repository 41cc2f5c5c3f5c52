# -----------------------------------------------------------------------------
#  startup.py    Settling time after both rails are up
# -----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from loirx import measure

# Rails are up at this time in the start-up bench, in both orders
RAILS_UP = 2.0e-6

# Settling bands, in volts, by node
# The LNA and follower are held to 5 mV, the 5 V switch gates to 50 mV.
BANDS = {
    "lna_in":  5e-3,
    "lna_out": 5e-3,
    "out":     5e-3,
    "shu_g":   50e-3,
    "ser_g":   50e-3,
}
ORDERS = ("core_first", "hv_first")
FINAL_SPAN = 0.2e-6


def settle_time(time, value, start, band):
    """Time after start until value stays within band of its final value.

    The final value is the mean over the last FINAL_SPAN of the trace.
    Returns 0 where the node is already inside the band at start.
    """
    if band <= 0:
        raise measure.MeasureError(f"settling band must be positive, not {band}")
    if not time[0] <= start < time[-1] - FINAL_SPAN:
        raise measure.MeasureError(f"start {start:.4g} s leaves no settled tail in the trace")
    tail = time >= time[-1] - FINAL_SPAN
    final = float(np.mean(value[tail]))
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise measure.MeasureError("the node never settles before the trace ends")
    return float(time[last + 1] - start)


def figures(traces, start=RAILS_UP):
    result = {}
    for order in ORDERS:
        worst = 0.0
        for node, band in BANDS.items():
            name = f"v({order}_out)" if node == "out" else f"v(x{order}.{node})"
            if name not in traces:
                raise measure.MeasureError(f"trace {name} is missing")
            worst = max(worst, settle_time(traces["time"], traces[name], start, band))
        result[f"{order}_ns"] = 1e9 * worst
    result["settle_ns"] = max(result[f"{order}_ns"] for order in ORDERS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling figures of the start-up bench")
    parser.add_argument("traces", nargs="?", default=measure.run_folder_file("startup.txt"))
    args = parser.parse_args(argv)
    return measure.print_figures("startup", lambda: figures(measure.read_traces(args.traces)))


if __name__ == "__main__":
    sys.exit(main())
