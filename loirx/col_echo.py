# -----------------------------------------------------------------------------
#  col_echo.py    Echo, reset and two-frame figures of the column
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from loirx import echo, measure, startup

# Frame timing
BURST_FREQUENCY = 2.4e6
BURST_PERIODS   = 4
CLOCK_PERIOD    = 1 / 19.2e6
ECHO_DELAY      = 5.84e-6
REFERENCE_SPAN  = 0.3e-6
BURST_SPAN      = BURST_PERIODS / BURST_FREQUENCY

# Wake of the selected LNA
# Its trip point is read with SW2 still closed, over the cycles before SW2
# opens at cycle 70 of the burst, where the series switch's step has died.
WAKE_BAND        = 10e-3
TRIP_FROM_CYCLES = 64
TRIP_TO_CYCLES   = 69

# Traces
TX          = "v(tx)"
OUT         = "v(out)"
ROW_SELECT  = "v(row_sel0)"
LNA_OUT     = "v(xcol.xpx0.lna_out)"

# Reset bench traces, pins in the order that the reset must take
RESET       = "v(rst_n)"
HIGH_RAIL   = "v(vddhv)"
SERIES_GATE = "v(xcol.xpx0.ser_g)"
SHUNT_GATE  = "v(xcol.xpx0.shu_g)"
LNA_IN      = "v(xcol.xpx0.lna_in)"
RESET_ORDER = (
    ("series_off",  "v(series_on)", False),
    ("shunt_on",    "v(shunt_on)",  True),
    ("sw2_closed",  "v(reset_on)",  True),
    ("row_release", "v(row_sel0)",  False),
)

# Both SW1 gates count as on above 0.5 V, under the 5 V devices' threshold
# of about 0.8 V, so that weak conduction in the overlap counts too.
SWITCH_THRESHOLD = 0.5

# Each step of the reset must follow the one before by the level shifters'
# delay budget at least, or the two count as out of order.
ORDER_GAP = 20e-9


def source(pixel):
    return f"v(vs{pixel})"


def schematic_names(traces):
    """Traces under the schematic's names.

    Once the extracted column is simulated, a pixel's nodes are flat
    (xcol.xpx0_lna_out), while the figures name them by hierarchy.
    """
    renamed = {}
    for name, value in traces.items():
        schematic = re.sub(r"(xcol\.xpx\d+)_", r"\1.", name)
        if schematic in renamed and schematic != name:
            raise measure.MeasureError(f"traces {name} and {schematic} are both present")
        renamed[schematic] = value
    return renamed


def require(traces, names):
    for name in names:
        if name not in traces:
            raise measure.MeasureError(f"trace {name} is missing")


def burst_starts(time, tx, level):
    """Rising tx edges that open a burst, after a gap of at least 2 us."""
    above = tx > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if edges.size == 0:
        raise measure.MeasureError(f"no rising crossing of {level:g} on tx")
    fraction = (level - tx[edges]) / (tx[edges + 1] - tx[edges])
    crossings = time[edges] + fraction * (time[edges + 1] - time[edges])
    opening = np.concatenate([[True], np.diff(crossings) > 2e-6])
    return crossings[opening]


# Frame figures

def frame(time, tx, vs, out, burst_start, level):
    """Gain and recovery of one frame, as the channel's echo figures."""
    _, burst_end, last_edge = echo.burst_edges(time, tx, level, burst_start)
    echo_start = burst_start + ECHO_DELAY
    echo_stop = echo_start + BURST_SPAN

    # The LNA inverts, the follower does not.
    gain, delay = measure.echo_gain_db(
        time, vs, out, BURST_FREQUENCY, echo_start, echo_stop, inverting=True)

    result = {"gain_db": gain, "delay_ns": delay * 1e9,
              "last_edge_cycles": (last_edge - burst_start) / CLOCK_PERIOD}
    reference = (echo_start - REFERENCE_SPAN, echo_start)
    result.update(echo.recovery_figures(time, out, burst_end, last_edge, reference))
    return result


def wake(time, select, lna_out, burst_start, level):
    """Settling of the selected LNA from its row select to the burst.

    Returns (settle time from the select edge, margin to the burst start),
    both in s. The margin is negative where lna_out is still outside the
    band when the burst starts.
    """
    selected = measure.first_crossing(time, select, level)
    if selected >= burst_start:
        raise measure.MeasureError("the row is selected after the burst starts")
    trip_window = (burst_start + TRIP_FROM_CYCLES * CLOCK_PERIOD,
                   burst_start + TRIP_TO_CYCLES * CLOCK_PERIOD)
    trip = measure.mean_over(time, lna_out, *trip_window)
    error = np.abs(lna_out - trip)

    if np.interp(burst_start, time, error) > WAKE_BAND:
        later = np.nonzero((time > burst_start) & (time < trip_window[0])
                           & (error <= WAKE_BAND))[0]
        if later.size == 0:
            raise measure.MeasureError("lna_out never reaches its trip point")
        settled = time[later[0]]
    else:
        outside = np.nonzero((time >= selected) & (time <= burst_start)
                             & (error > WAKE_BAND))[0]
        settled = selected if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)]
    return settled - selected, burst_start - settled


def echo_figures(traces, level):
    """Figures of the column's pulse-echo frame on pixel 0."""
    require(traces, (TX, ROW_SELECT, source(0), OUT, LNA_OUT))
    time = traces["time"]
    burst_start = burst_starts(time, traces[TX], level)[0]
    result = frame(time, traces[TX], traces[source(0)], traces[OUT], burst_start, level)
    settle, margin = wake(
        time, traces[ROW_SELECT], traces[LNA_OUT], burst_start, level)
    result["wake_settle_ns"] = settle * 1e9
    result["wake_margin_ns"] = margin * 1e9
    return result


def frames_figures(traces, level, pixels=(0, 3)):
    """Two frames in a row, the second on another pixel."""
    first, second = pixels
    require(traces, (TX, OUT, source(first), source(second)))
    time = traces["time"]
    starts = burst_starts(time, traces[TX], level)
    if starts.size != 2:
        raise measure.MeasureError(f"{starts.size} bursts where two are expected")

    one = frame(time, traces[TX], traces[source(first)], traces[OUT], starts[0], level)
    two = frame(time, traces[TX], traces[source(second)], traces[OUT], starts[1], level)
    result = {f"first_{name}": value for name, value in one.items()}
    result.update(two)
    result["gain_step_db"] = two["gain_db"] - one["gain_db"]
    result["recovery_step_mv"] = two["recovery_mv"] - one["recovery_mv"]
    return result


def above_spans(time, value, level):
    """Spans where value lies above level, with interpolated ends."""
    above = value > level
    edges = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    crossings = time[edges] + fraction * (time[edges + 1] - time[edges])
    bounds = list(crossings)
    if above[0]:
        bounds.insert(0, time[0])
    if above[-1]:
        bounds.append(time[-1])
    return list(zip(bounds[0::2], bounds[1::2]))


def overlap_time(time, first, second, level):
    """Time that both traces spend above level together."""
    total = 0.0
    for start, stop in above_spans(time, first, level):
        for other_start, other_stop in above_spans(time, second, level):
            total += max(0.0, min(stop, other_stop) - max(start, other_start))
    return total


def reset_figures(traces, level, threshold=SWITCH_THRESHOLD):
    """Order, overlap and final state after rst_n falls in the receive window.

    Event times are the pins' crossings of level after rst_n falls, and the
    final state is read as the start-up bench reads it. The settling time
    runs from the reset until both SW1 gates and lna_out less lna_in stay
    within the start-up bench's bands of their final values.
    """
    pins = tuple(pin for _, pin, _ in RESET_ORDER)
    require(traces, (RESET, HIGH_RAIL, SERIES_GATE, SHUNT_GATE, LNA_IN, LNA_OUT) + pins)
    time = traces["time"]
    reset = measure.first_crossing(time, traces[RESET], level, rising=False)

    result = {"overlap_ns": 1e9 * overlap_time(
        time, traces[SERIES_GATE], traces[SHUNT_GATE], threshold)}

    after = time >= reset
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("the trace ends at the reset")
    events = []
    for name, pin, rising in RESET_ORDER:
        try:
            at = measure.first_crossing(time[after], traces[pin][after], level, rising)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{pin} after the reset: {error}") from error
        result[f"{name}_ns"] = 1e9 * (at - reset)
        events.append(at)
    result["out_of_order"] = sum(
        1 for early, late in zip(events, events[1:]) if late - early < ORDER_GAP)

    # Final state, and settling from the reset
    rail = startup.final_value(traces, HIGH_RAIL)
    shunt = startup.final_value(traces, SHUNT_GATE)
    series = startup.final_value(traces, SERIES_GATE)
    lna_in = startup.final_value(traces, LNA_IN)
    lna_out = startup.final_value(traces, LNA_OUT)
    result["shu_g_drop_mv"] = 1e3 * abs(rail - shunt)
    result["ser_g_mv"] = 1e3 * abs(series)
    result["bias_error_mv"] = 1e3 * abs(lna_out - lna_in)
    result["safe_state"] = int(
        result["shu_g_drop_mv"] <= 1e3 * startup.SWITCH_GATE_LIMIT
        and result["ser_g_mv"] <= 1e3 * startup.SWITCH_GATE_LIMIT
        and result["bias_error_mv"] <= 1e3 * startup.BIAS_LIMIT)

    # The LNA settles on its bias error, not on its nodes, since a pixel that
    # is not selected has no supply and its lna_in drifts on leakage for
    # microseconds with SW2 closed.
    bias = traces[LNA_OUT] - traces[LNA_IN]
    settle = max(startup.settle_time(time, traces[SERIES_GATE], reset, startup.BANDS["ser_g"]),
                 startup.settle_time(time, traces[SHUNT_GATE], reset, startup.BANDS["shu_g"]),
                 startup.settle_time(time, bias, reset, startup.BIAS_LIMIT))
    result["settle_ns"] = 1e9 * settle
    return result


# CPU time from the run's log

def transient_seconds(path):
    """ngspice's 'Transient analysis time' line, from rusage trantime."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.startswith("Transient analysis time")]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 1:
        raise measure.MeasureError(f"{path}: {len(lines)} transient time lines")
    try:
        return float(lines[0].split("=")[1])
    except (IndexError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unparsed time line") from error


BENCHES = {
    "echo":      ("col_echo.txt", lambda traces, level: echo_figures(traces, level)),
    "frames":    ("col_frames.txt", lambda traces, level: frames_figures(traces, level)),
    "reset":     ("col_reset.txt", lambda traces, level: reset_figures(traces, level)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the column's transient benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("traces", nargs="?")
    parser.add_argument("--log", help="ngspice log with the transient's CPU time")
    parser.add_argument("--tx-level", type=float, default=0.9,
                        help="threshold on the sequencer's pins, V")
    args = parser.parse_args(argv)
    default, compute = BENCHES[args.bench]
    path = args.traces or measure.run_folder_file(default)
    log = args.log or measure.run_folder_file("run.log")

    def everything():
        result = compute(schematic_names(measure.read_traces(path)), args.tx_level)
        result["transient_cpu_s"] = transient_seconds(log)
        return result

    return measure.print_figures(f"col_{args.bench}", everything)


if __name__ == "__main__":
    sys.exit(main())
