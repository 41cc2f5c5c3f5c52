# -----------------------------------------------------------------------------
#  startup.py    Settling and final state after both rails are up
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

# Safe state at the end of the trace, sequencer in reset
SWITCH_GATE_LIMIT = 50e-3
BIAS_LIMIT        = 5e-3
HV_RAILS = {
    "core_first": "v(vhv_a)",
    "hv_first":   "v(vhv_b)",
}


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


def final_value(traces, name):
    if name not in traces:
        raise measure.MeasureError(f"trace {name} is missing")
    time = traces["time"]
    return measure.mean_over(time, traces[name], time[-1] - FINAL_SPAN, time[-1])


def safe_state(traces):
    """Final state of both channels against the reset state.

    Returns the worst figure over both orders, in mV, and a message for each
    node that ends outside its limit.
    """
    result = {"shu_g_drop_mv": 0.0, "ser_g_mv": 0.0, "bias_error_mv": 0.0}
    faults = []
    for order in ORDERS:
        rail = final_value(traces, HV_RAILS[order])
        shunt = final_value(traces, f"v(x{order}.shu_g)")
        series = final_value(traces, f"v(x{order}.ser_g)")
        lna_in = final_value(traces, f"v(x{order}.lna_in)")
        lna_out = final_value(traces, f"v(x{order}.lna_out)")

        # Shunt on, series off, SW2 closed
        checks = (
            ("shu_g_drop_mv", "shu_g", abs(rail - shunt), SWITCH_GATE_LIMIT,
             f"ends at {shunt:.4g} V against vddhv at {rail:.4g} V"),
            ("ser_g_mv", "ser_g", abs(series), SWITCH_GATE_LIMIT,
             f"ends at {series:.4g} V, not 0 V"),
            ("bias_error_mv", "lna_out", abs(lna_out - lna_in), BIAS_LIMIT,
             f"ends at {lna_out:.4g} V against lna_in at {lna_in:.4g} V"),
        )
        for figure, node, error, limit, detail in checks:
            result[figure] = max(result[figure], 1e3 * error)
            if error > limit:
                faults.append(f"{order} channel, {node} {detail} "
                              f"(limit {1e3 * limit:g} mV)")
    return result, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling and final state of the start-up bench")
    parser.add_argument("traces", nargs="?", default=measure.run_folder_file("startup.txt"))
    args = parser.parse_args(argv)
    faults = []

    def compute():
        traces = measure.read_traces(args.traces)
        state, found = safe_state(traces)
        faults.extend(found)
        result = {**figures(traces), **state, "safe_state": 0 if found else 1}

        # A channel that never reaches its safe state has not settled within
        # the trace, so its settling time is at least the whole span after the
        # rails are up. The row then fails on its figure, not on a crash.
        if found:
            result["settle_ns"] = 1e9 * (traces["time"][-1] - RAILS_UP)
        return result

    code = measure.print_figures("startup", compute)
    for fault in faults:
        print(f"startup: not in the safe state: {fault}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
