# -----------------------------------------------------------------------------
#  echo.py    Pulse-echo figures from the echo bench's traces
# -----------------------------------------------------------------------------

import argparse
import sys

from loirx import measure

# Frame timing
# The burst ends four whole periods after its first rising edge (cycle 32 of
# the 19.2 MHz clock), which the recovery row judges. Its last drive edge, the
# falling one at cycle 28, is read from tx and given a figure of its own.
BURST_FREQUENCY = 2.4e6
BURST_PERIODS   = 4
CLOCK_PERIOD    = 1 / 19.2e6
ECHO_DELAY      = 5.84e-6
RECOVERY_CHECK  = 2.5e-6
RECOVERY_EARLY  = 0.2e-6
REFERENCE_SPAN  = 0.3e-6


def burst_edges(time, tx, level, start=None):
    """Burst start, its four-period end and its last drive edge, in s.

    The start is the first rising edge of tx unless given. The last drive
    edge is the last fall of tx before the echo.
    """
    if start is None:
        start = measure.first_crossing(time, tx, level)
    end = start + BURST_PERIODS / BURST_FREQUENCY
    last = measure.last_crossing(time, tx, level, start, start + ECHO_DELAY)
    if last > end:
        raise measure.MeasureError(
            f"tx falls {1e9 * (last - end):.1f} ns after the burst's four periods")
    return start, end, last


def recovery_figures(time, output, burst_end, last_edge, reference):
    """Recovery at the check and at the two earlier readings, in mV."""
    check = burst_end + RECOVERY_CHECK
    at_check = measure.recovery_mv(time, output, BURST_FREQUENCY, check, *reference)
    after_last = measure.recovery_mv(
        time, output, BURST_FREQUENCY, last_edge + RECOVERY_CHECK, *reference)
    early = measure.recovery_mv(
        time, output, BURST_FREQUENCY, check - RECOVERY_EARLY, *reference)
    return {
        "recovery_mv":           at_check["mv"],
        "recovery_envelope_mv":  at_check["envelope_mv"],
        "recovery_offset_mv":    at_check["offset_mv"],
        "recovery_tau_ns":       at_check["tau_ns"],
        "recovery_ring_mhz":     at_check["ring_mhz"],
        "recovery_last_edge_mv": after_last["mv"],
        "recovery_early_mv":     early["mv"],
    }


def figures(traces, tx_level):
    time = traces["time"]
    for name in ("v(tx)", "v(vs)", "v(out)"):
        if name not in traces:
            raise measure.MeasureError(f"trace {name} is missing")

    burst_start, burst_end, last_edge = burst_edges(time, traces["v(tx)"], tx_level)
    echo_start = burst_start + ECHO_DELAY
    echo_stop = echo_start + BURST_PERIODS / BURST_FREQUENCY

    # The channel inverts: the LNA does, the follower does not.
    gain, delay = measure.echo_gain_db(
        time, traces["v(vs)"], traces["v(out)"], BURST_FREQUENCY,
        echo_start, echo_stop, inverting=True)

    # Recovery at the worst phase of the ring
    reference = (echo_start - REFERENCE_SPAN, echo_start)
    result = {"gain_db": gain, "delay_ns": delay * 1e9,
              "last_edge_cycles": (last_edge - burst_start) / CLOCK_PERIOD}
    result.update(recovery_figures(time, traces["v(out)"], burst_end, last_edge, reference))
    result["recovery_point_mv"] = measure.recovery_point_mv(
        time, traces["v(out)"], burst_end + RECOVERY_CHECK, *reference)
    result["out_dc_v"] = measure.mean_over(time, traces["v(out)"], *reference)
    return result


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
