# -----------------------------------------------------------------------------
#  startup.py    Settling and final state after power-up
# -----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from loirx import measure

# Channels of the start-up bench and their rails, vdd then vddhv
CASES = {
    "vdd_first":   ("v(vdd_a)", "v(vhv_a)"),
    "vddhv_first": ("v(vdd_b)", "v(vhv_b)"),
    "vdd_slow":    ("v(vdd_c)", "v(vhv_c)"),
}

# The slow case is judged on its final state alone.
TIMED = ("vdd_first", "vddhv_first")

# Settling bands, in volts, by node
# The LNA and follower are held to 5 mV, the 5 V switch gates to 50 mV.
BANDS = {
    "lna_in":  5e-3,
    "lna_out": 5e-3,
    "out":     5e-3,
    "shu_g":   50e-3,
    "ser_g":   50e-3,
}
FINAL_SPAN = 0.2e-6

# Rails
RAIL_FRACTION = 0.99
RAIL_MINIMUM  = 0.5

# Safe state at the end of the trace, sequencer in reset
SWITCH_GATE_LIMIT = 50e-3
BIAS_LIMIT        = 5e-3


def trace(traces, name):
    if name not in traces:
        raise measure.MeasureError(f"trace {name} is missing")
    return traces[name]


def node_name(case, node):
    return f"v({case}_out)" if node == "out" else f"v(x{case}.{node})"


def rail_up(time, value, name="rail"):
    """Time at which a rail first reaches 99% of its final value.

    The final value is the mean over the last FINAL_SPAN, where the rail must
    already be within 1% of it, and the crossing must come before that span.
    """
    tail = time >= time[-1] - FINAL_SPAN
    final = float(np.mean(value[tail]))
    if final < RAIL_MINIMUM:
        raise measure.MeasureError(f"{name} ends at {final:.4g} V and never comes up")
    if np.any(np.abs(value[tail] - final) > (1 - RAIL_FRACTION) * final):
        raise measure.MeasureError(f"{name} is still moving at the end of the trace")
    try:
        crossing = measure.first_crossing(time, value, RAIL_FRACTION * final)
    except measure.MeasureError as error:
        raise measure.MeasureError(
            f"{name} never rises through 99% of its final {final:.4g} V") from error
    if crossing >= time[-1] - FINAL_SPAN:
        raise measure.MeasureError(f"{name} reaches 99% only in the final span")
    return float(crossing)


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


def rails_up(traces, case):
    """The later of a case's two rail crossings."""
    time = traces["time"]
    return max(rail_up(time, trace(traces, name), name) for name in CASES[case])


def figures(traces):
    """Settling of each timed case from its later rail, in ns, and the worst.

    Every case's rails must come up within the trace, the slow one's too.
    """
    result = {}
    time = traces["time"]
    for case in CASES:
        start = rails_up(traces, case)
        result[f"{case}_rails_ns"] = 1e9 * start
        if case not in TIMED:
            continue
        worst = 0.0
        for node, band in BANDS.items():
            value = trace(traces, node_name(case, node))
            worst = max(worst, settle_time(time, value, start, band))
        result[f"{case}_ns"] = 1e9 * worst
    result["settle_ns"] = max(result[f"{case}_ns"] for case in TIMED)
    return result


def final_value(traces, name):
    time = traces["time"]
    return measure.mean_over(time, trace(traces, name), time[-1] - FINAL_SPAN, time[-1])


def safe_state(traces):
    """Final state of every channel against the reset state.

    Returns the worst figure over the cases, in mV, and a message for each
    node that ends outside its limit.
    """
    result = {"shu_g_drop_mv": 0.0, "ser_g_mv": 0.0, "bias_error_mv": 0.0}
    faults = []
    for case, (_, hv_rail) in CASES.items():
        rail = final_value(traces, hv_rail)
        shunt = final_value(traces, node_name(case, "shu_g"))
        series = final_value(traces, node_name(case, "ser_g"))
        lna_in = final_value(traces, node_name(case, "lna_in"))
        lna_out = final_value(traces, node_name(case, "lna_out"))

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
                faults.append(f"{case} channel, {node} {detail} "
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

        # A channel that ends outside its safe state has not settled within
        # the trace, so its settling time is the whole trace. The row then
        # fails on its figure, the slow case's too.
        if found:
            result["settle_ns"] = 1e9 * (traces["time"][-1] - traces["time"][0])
        return result

    code = measure.print_figures("startup", compute)
    for fault in faults:
        print(f"startup: not in the safe state: {fault}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
