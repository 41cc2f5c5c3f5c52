# -----------------------------------------------------------------------------
#  em.py    Current density of the drawn core's supply paths
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

from loirx import netlist
from loirx.measure import MeasureError

CHANNEL  = "loirx_rx"
INSTANCE = "xrx"
DECK     = os.path.join("benches", "em.spice")
TRACES   = "em_currents.txt"
SAVE_MARK  = "* Saved currents"
WRITE_MARK = "* Written currents"
CONTROLS = ("shunt_on", "series_on", "reset_on")

# The averaging window ends the transient, and the window before it must
# agree within SETTLED for the currents to count as settled.
WINDOW  = 0.5e-6
SETTLED = 0.02

# Average DC limits at 90 C: mA per um of width, or mA per cut
LIMITS = {
    "met1": 2.8,  "met2": 2.8,  "met3": 6.8,  "met4": 6.8,  "met5": 10.17,
    "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49,
}
CUT_LAYERS = ("mcon", "via1", "via2", "via3", "via4")

SCRIPTS = {
    "lna":   os.path.join("layout", "loirx_lna.tcl"),
    "rx":    os.path.join("layout", "loirx_rx.tcl"),
    "pgate": os.path.join("layout", "loirx_pgate.tcl"),
}

# ------------------------------------------------------------------------------
#  Paths
# ------------------------------------------------------------------------------

# Path, layer, script, variables whose product is the width or cut count,
# branch, and the branch's share on the path. Each LNA column between two
# fingers carries two of the four. A path that runs in parallel with another
# is given the whole branch, since the extraction has no wire resistance.
PATHS = [
    ("LNA nfet out columns",  "met1", "lna", ("lna_column_w",), "lna", 0.5),
    ("LNA nfet vss column",   "met1", "lna", ("lna_column_w",), "lna", 0.5),
    ("LNA pfet out columns",  "met1", "lna", ("lna_column_w",), "lna", 0.5),
    ("LNA pfet vdd column",   "met1", "lna", ("lna_column_w",), "lna", 0.5),
    ("LNA out via1 arrays",   "via1", "lna",
     ("lna_drain_via1_cols", "lna_drain_via1_rows"), "lna", 0.5),
    ("LNA out straps",        "met2", "lna", ("lna_drain_strap_w",), "lna", 1.0),
    ("LNA out bus",           "met2", "lna", ("lna_out_bus_w",), "lna", 1.0),
    ("LNA vdd and vss rails", "met2", "lna", ("lna_rail_w",), "lna", 1.0),
    ("LNA vss run",           "met2", "rx",  ("lna_supply_w",), "lna", 1.0),
    ("LNA vss via2",          "via2", "rx",  ("lna_via_cuts", "lna_via_cuts"), "lna", 1.0),
    ("LNA vdd via2",          "via2", "rx",  ("lna_via_cuts", "lna_via_cuts"), "lna", 1.0),
    ("LNA vdd run",           "met3", "rx",  ("lna_supply_w",), "lna", 1.0),
    ("LNA vdd via3",          "via3", "rx",  ("lna_via_cuts", "lna_via_cuts"), "lna", 1.0),
    ("Buffer vss via2",       "via2", "rx",  ("buf_via_cuts", "buf_via_cuts"), "buf", 1.0),
    ("Buffer vdd via2",       "via2", "rx",  ("buf_via_cuts", "buf_via_cuts"), "buf", 1.0),
    ("Buffer vdd run",        "met3", "rx",  ("buf_supply_w",), "buf", 1.0),
    ("Buffer vdd via3",       "via3", "rx",  ("buf_via_cuts", "buf_via_cuts"), "buf", 1.0),
    ("Shifter supply runs",   "met2", "rx",  ("shifter_supply_w",), "shifters", 1.0),
    ("Shifter supply via2",   "via2", "rx",
     ("shifter_via_cuts", "shifter_via_cuts"), "shifters", 1.0),
    ("SW1 ground run",        "met2", "rx",  ("sw1_ground_w",), "vss", 1.0),
    ("SW1 ground via2",       "via2", "rx",  ("sw1_via_cuts", "sw1_via_cuts"), "vss", 1.0),
    ("vdd rail",              "met3", "rx",  ("rail_w",), "vdd", 1.0),
    ("vddhv rail",            "met3", "rx",  ("rail_w",), "vddhv", 1.0),
    ("vss rail and strap",    "met3", "rx",  ("rail_w",), "vss", 1.0),
    ("vdd and vss top straps", "met4", "rx", ("strap_w",), "vdd", 1.0),
    ("vdd drop",              "met3", "rx",  ("drop_w",), "vdd", 1.0),
    ("vdd drop via3",         "via3", "rx",  ("drop_via_cuts", "drop_via_cuts"), "vdd", 1.0),
    ("vss drop",              "met3", "rx",  ("drop_w",), "vss", 1.0),
    ("vss drop via3",         "via3", "rx",  ("drop_via_cuts", "drop_via_cuts"), "vss", 1.0),
    # The column's power gate carries its pixel's LNA current, which is taken
    # from the core's LNA at the same corner. Each of its diffusion columns
    # serves two of the forty fingers.
    ("Power gate straps",     "met2", "pgate", ("header_strap_w",), "lna", 1.0),
    ("Power gate via1, one column", "via1", "pgate", ("header_via_cuts",), "lna", 0.05),
]

# ------------------------------------------------------------------------------
#  Layout variables
# ------------------------------------------------------------------------------

SET_LINE = re.compile(r"^\s*set\s+(\w+)\s+(\S+)\s*(;\s*#.*)?$")


def read_variables(text):
    """Every 'set NAME VALUE' line of a script, values kept as text."""
    variables = {}
    for line in text.splitlines():
        match = SET_LINE.match(line)
        if match:
            variables[match.group(1)] = match.group(2)
    return variables


def size_of(variables, names, script):
    size = 1.0
    for name in names:
        if name not in variables:
            raise MeasureError(f"{script} sets no variable {name}")
        try:
            value = float(variables[name])
        except ValueError as error:
            raise MeasureError(f"{script}: {name} is '{variables[name]}', "
                               "not a number") from error
        if not value > 0:
            raise MeasureError(f"{script}: {name} is {value}, not positive")
        size *= value
    return size


# ------------------------------------------------------------------------------
#  Ratios
# ------------------------------------------------------------------------------

def path_rows(paths, variables, currents_ma):
    """(path, layer, size, current in mA, ratio) for every path."""
    rows = []
    for name, layer, script, names, branch, share in paths:
        if layer not in LIMITS:
            raise MeasureError(f"{name}: no current limit for layer {layer}")
        if script not in variables:
            raise MeasureError(f"{name}: no variables read from script '{script}'")
        if branch not in currents_ma:
            raise MeasureError(f"{name}: no current measured for branch '{branch}'")
        size = size_of(variables[script], names, script)
        current = currents_ma[branch] * share
        if not math.isfinite(current):
            raise MeasureError(f"{name}: current {current} is not finite")
        rows.append((name, layer, size, current, current / (LIMITS[layer] * size)))
    if not rows:
        raise MeasureError("no paths to check")
    return rows


def worst(rows):
    return max(rows, key=lambda row: row[4])


# ------------------------------------------------------------------------------
#  Devices and traces
# ------------------------------------------------------------------------------

def branch_devices(text, instance=INSTANCE):
    """Device names of each branch whose current is read from its own devices.

    lna: the inverter's nfets, gate on lna_in with a side on lna_out.
    buf: the follower's mirror, every 1.8 V pfet on vdd that no control drives.
    logic: the shifters' and SW2's input inverters, 1.8 V pfets on vdd under a
    control.
    """
    subcircuits = netlist.read_subcircuits(text)
    if CHANNEL not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {CHANNEL}")
    branches = {"lna": [], "buf": [], "logic": []}
    for path, cell, nodes in netlist.flatten(subcircuits, CHANNEL):
        if not cell.startswith("sky130_fd_pr__") or "fet" not in cell:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{path} ({cell}) has {len(nodes)} nodes, not 4")
        drain, gate, source, _ = nodes
        name = f"m.{instance}.{path}.m{cell}"
        ends = {drain, source}
        if cell == "sky130_fd_pr__nfet_01v8_lvt" and gate == "lna_in" and "lna_out" in ends:
            branches["lna"].append(name)
        elif cell == "sky130_fd_pr__pfet_01v8" and "vdd" in ends and "vdd" != gate:
            branches["logic" if gate in CONTROLS else "buf"].append(name)
    for branch, names in branches.items():
        if not names:
            raise MeasureError(f"no devices found for branch '{branch}'")
    return branches


def trace_names(branches):
    """Supply currents, then each device's drain current, in the written order."""
    names = ["i(vdd)", "i(vhv)", "i(vgnd)"]
    for branch in sorted(branches):
        names += [f"@{device}[id]" for device in branches[branch]]
    return names


def read_columns(path, count):
    """Time and count columns from a wrdata file written with one scale."""
    times, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no currents")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != count + 1:
            raise MeasureError(f"{path} line {number}: {len(words)} columns, "
                               f"not {count + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: unparsed: {line.strip()}") from error
        times.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    return times, columns


def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    area, span = 0.0, 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        step = times[index] - times[index - 1]
        low = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / step
        high = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / step
        area += (low + high) / 2.0 * (right - left)
        span += right - left
    if span < 0.99 * (stop - start):
        raise MeasureError(f"the traces do not cover {start:g} to {stop:g} s")
    return area / span


def settled_mean(times, values, name):
    """Mean over the last window, checked against the window before it."""
    stop = times[-1]
    last = average(times, values, stop - WINDOW, stop)
    before = average(times, values, stop - 2 * WINDOW, stop - WINDOW)
    if abs(last - before) > SETTLED * max(abs(last), 1e-9):
        raise MeasureError(f"{name} has not settled: {before:.4g} then {last:.4g} A")
    return last


def branch_currents(times, columns, branches):
    """Branch currents in mA from the written traces."""
    names = trace_names(branches)
    if len(columns) != len(names):
        raise MeasureError(f"{len(columns)} current traces, not {len(names)}")
    means = {name: abs(settled_mean(times, column, name))
             for name, column in zip(names, columns)}
    currents = {"vdd": means["i(vdd)"], "vddhv": means["i(vhv)"], "vss": means["i(vgnd)"]}
    for branch, devices in branches.items():
        currents[branch] = sum(means[f"@{device}[id]"] for device in devices)
    currents["shifters"] = currents["vddhv"] + currents["logic"]
    return {branch: 1e3 * value for branch, value in currents.items()}


# ------------------------------------------------------------------------------
#  Deck and report
# ------------------------------------------------------------------------------

def write_deck(header, cells, template, names):
    body, marks = [], set()
    for line in template.splitlines():
        body.append(line.replace("$ROOT", os.getcwd()))
        if line.strip() == SAVE_MARK:
            body.append("save time " + " ".join(names))
            marks.add(SAVE_MARK)
        elif line.strip() == WRITE_MARK:
            body.append(f"wrdata {TRACES} " + " ".join(names))
            marks.add(WRITE_MARK)
    for mark in (SAVE_MARK, WRITE_MARK):
        if mark not in marks:
            raise MeasureError(f"{DECK} has no line '{mark}'")
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {cells}"] + rest) + "\n"


def report(rows, currents):
    lines = ["Branch currents at the settled end of the transient (mA):"]
    for branch in sorted(currents):
        lines.append(f"  {branch:<10} {currents[branch]:8.4f}")
    lines.append("")
    lines.append(f"| {'path':<24} | layer | width or cuts | current (mA) | ratio |")
    lines.append(f"|{'-' * 26}|-------|---------------|--------------|-------|")
    for name, layer, size, current, ratio in rows:
        unit = "cuts" if layer in CUT_LAYERS else "um"
        lines.append(f"| {name:<24} | {layer:<5} | {size:8.3g} {unit:<4} | "
                     f"{current:12.4f} | {ratio:5.3f} |")
    name, _, _, _, ratio = worst(rows)
    lines.append("")
    lines.append(f"worst path: {name}")
    lines.append(f"em_ratio = {ratio:.4f}")
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as error:
        print(f"em: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        variables = {}
        for key, script in SCRIPTS.items():
            with open(script) as handle:
                variables[key] = read_variables(handle.read())
        with open(cells) as handle:
            branches = branch_devices(handle.read())
        names = trace_names(branches)
        with open(DECK) as handle:
            deck = write_deck(header, cells, handle.read(), names)

        path = os.path.join(folder, "em_run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            sys.stderr.write(result.stdout[-2000:] + result.stderr)
            raise MeasureError("the ngspice run failed")

        times, columns = read_columns(os.path.join(folder, TRACES), len(names))
        currents = branch_currents(times, columns, branches)
        rows = path_rows(PATHS, variables, currents)
    except (OSError, MeasureError) as error:
        print(f"em: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(rows, currents))
    return 0


if __name__ == "__main__":
    sys.exit(main())
