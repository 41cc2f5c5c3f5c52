# -----------------------------------------------------------------------------
#  noise.py    Receive noise bench with switch noise restored
# -----------------------------------------------------------------------------

"""Runs benches/noise.spice on the netlist that signoff gives.

The kit's 5 V models (tnoimod 1) give a device that is on at zero drain
voltage far too little channel noise. tnoimod 0 restores 4kTR, but altermod
needs each device's instance name, which the extracted core numbers afresh.
The devices are therefore found in the netlist and in a first operating
point: every 5 V device that is on with under 5 mV across its channel (SW1's
series switch and the on devices of both shifters), and SW2's pair. The
second run takes the noise with those models altered and writes each
device's integrated share, which is summed by the net that it serves.
"""

import math
import os
import re
import subprocess
import sys

from loirx import netlist
from loirx.measure import MeasureError

CHANNEL    = "loirx_rx"
CHANNEL_FILE = os.path.join("spice", "loirx_rx.spice")
INSTANCE   = "xrx"


class Scope:
    """The cell that a noise deck simulates and its selected channel's nets.

    Nets are mapped to the channel's own names (inner, lna_in, ser_g...), so
    the searches below work on the single channel and on the column's
    selected pixel alike. A pixel's nets are 'xpx0.lna_in' in the schematic
    and 'xpx0_lna_in' in the flat extraction, so dots are read as underscores.
    """

    def __init__(self, cell, instance, files, deck, nets, probes=()):
        self.cell = cell
        self.instance = instance
        self.files = files
        self.deck = deck
        self.nets = nets
        self.probes = probes

    def role(self, net):
        net = net.replace(".", "_")
        return self.nets.get(net, net)


PIXEL_NETS = ("lna_in", "lna_out", "ser_g", "ser_gb", "shu_g", "shu_gb", "vdd_lna")
CHANNEL_SCOPE = Scope(CHANNEL, INSTANCE, [CHANNEL_FILE], os.path.join("benches", "noise.spice"), {})

# The column's far pixel, pixel 0, is the selected one. Its probes in the
# deck name the schematic's hierarchy and take the flat name once the
# extracted column is listed.
COLUMN_SCOPE = Scope(
    "loirx_col", "xcol",
    [os.path.join("spice", "loirx_px.spice"), os.path.join("spice", "loirx_col.spice")],
    os.path.join("benches", "col_noise.spice"),
    {"inner0": "inner", **{f"xpx0_{net}": net for net in PIXEL_NETS}},
    probes=(("xcol.xpx0.", "xcol.xpx0_"),))
SWITCHED   = ("inner", "lna_in")
SWITCHES   = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8",
              "sky130_fd_pr__pfet_01v8_lvt")
SERIES     = "sky130_fd_pr__nfet_g5v0d10v5"
DECK       = os.path.join("benches", "noise.spice")
MARKER     = "* Switch noise models"
LISTING    = "noise_devices.txt"


def switch_devices(text, instance=None, scope=CHANNEL_SCOPE):
    """Instance paths of the switches, and of SW1's series fingers."""
    instance = instance or scope.instance
    devices = netlist.flatten(netlist.read_subcircuits(text), scope.cell)
    switches, series = [], []
    for path, cell, nodes in devices:
        if cell not in SWITCHES:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{path} ({cell}) has {len(nodes)} nodes, not 4")
        drain, _, source, _ = [scope.role(node) for node in nodes]
        if drain not in SWITCHED and source not in SWITCHED:
            continue
        name = f"m.{instance}.{path}.m{cell}"
        switches.append(name)
        if cell == SERIES and {drain, source} == set(SWITCHED):
            series.append(name)
    if not series:
        raise MeasureError("no series switch between inner and lna_in")
    if len(switches) < len(series) + 3:
        raise MeasureError(f"only {len(switches)} switch devices found")
    return switches, series


# 5 V devices on at zero drain voltage in the receive state
HIGH_VOLTAGE = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
ZERO_DRAIN   = 5e-3      # V across the channel
OVERDRIVE    = 0.3       # V of |vgs| over |vth|

# Each of these must hold at least one such device, and the shifters' latches
# at least LATCH_DEVICES more (an on pull-up and pull-down in each), whose
# nets the extracted core leaves unnamed.
EXPECTED = {
    "SW1 series switch":   {"inner", "lna_in"},
    "ser_g driver":        {"ser_g", "vddhv"},
    "shu_g driver":        {"shu_g", "vss"},
}
LATCH_DEVICES = 4

# Noise groups by the nets that a device's channel touches, first match wins
GROUPS = (
    ("sw1_series", lambda ends, gate: ends == {"inner", "lna_in"}),
    ("sw1_shunt",  lambda ends, gate: "inner" in ends),
    ("sw2",        lambda ends, gate: ends == {"lna_in", "lna_out"}),
    ("lna",        lambda ends, gate: gate == "lna_in"),
    ("ser_g",      lambda ends, gate: bool(ends & {"ser_g", "ser_gb"})),
    ("shu_g",      lambda ends, gate: bool(ends & {"shu_g", "shu_gb"})),
    ("select",     lambda ends, gate: "col" in ends),
    ("power_gate", lambda ends, gate: ends == {"vdd", "vdd_lna"}),
    ("follower",   lambda ends, gate: gate == "lna_out" or "out" in ends),
)
SUPPLIES = {"vdd", "vss", "vddhv", "vdd_lna"}
OP_MARK = "op_state"
STATE   = ("vds", "vgs", "vth")


def high_voltage_devices(text, instance=None, scope=CHANNEL_SCOPE):
    """Every 5 V device as (name, drain, gate, source)."""
    instance = instance or scope.instance
    devices = netlist.flatten(netlist.read_subcircuits(text), scope.cell)
    found = []
    for path, cell, nodes in devices:
        if cell not in HIGH_VOLTAGE:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{path} ({cell}) has {len(nodes)} nodes, not 4")
        drain, gate, source, _ = [scope.role(node) for node in nodes]
        found.append((f"m.{instance}.{path}.m{cell}", drain, gate, source))
    return found


def state_lines(devices):
    """Lines of the first run: each device's vds, vgs and vth, then quit."""
    lines = []
    for index, (name, _, _, _) in enumerate(devices):
        for parameter in STATE:
            lines.append(f"let {OP_MARK}_{index}_{parameter} = @{name}[{parameter}]")
            lines.append(f"print {OP_MARK}_{index}_{parameter}")
    return lines + ["quit"]


def read_states(output, count):
    """The (vds, vgs, vth) of each device from the first run's output."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith(OP_MARK + "_"):
            try:
                values[words[0]] = float(words[2])
            except ValueError as error:
                raise MeasureError(f"unparsed operating point line: {line.strip()}") from error
    states = []
    for index in range(count):
        names = [f"{OP_MARK}_{index}_{parameter}" for parameter in STATE]
        if not all(name in values for name in names):
            raise MeasureError(f"the operating point gave no state for 5 V device {index} "
                               f"of {count}")
        states.append(tuple(values[name] for name in names))
    return states


def on_at_zero_drain(devices, states):
    """Names of the devices on at zero drain voltage, each expected role filled."""
    chosen = []
    filled = dict.fromkeys(EXPECTED, 0)
    others = 0
    for (name, drain, gate, source), (vds, vgs, vth) in zip(devices, states):
        if abs(vds) > ZERO_DRAIN or abs(vgs) - abs(vth) < OVERDRIVE:
            continue
        chosen.append(name)
        roles = [role for role, ends in EXPECTED.items() if {drain, source} == ends]
        for role in roles:
            filled[role] += 1
        others += not roles
    empty = [role for role, count in filled.items() if count == 0]
    if empty:
        raise MeasureError("no 5 V device on at zero drain voltage for: " + ", ".join(empty))
    if others < LATCH_DEVICES:
        raise MeasureError(f"only {others} shifter latch devices on at zero drain voltage, "
                           f"not {LATCH_DEVICES}")
    return chosen


def device_groups(text, instance=None, scope=CHANNEL_SCOPE):
    """Each transistor's noise group by name, from the nets it touches."""
    instance = instance or scope.instance
    devices = netlist.flatten(netlist.read_subcircuits(text), scope.cell)
    groups, found = {}, []
    for path, cell, nodes in devices:
        if len(nodes) != 4:
            continue
        drain, gate, source, _ = [scope.role(node) for node in nodes]
        ends = {drain, source}
        name = f"m.{instance}.{path}.m{cell}"
        group = next((group for group, test in GROUPS if test(ends, gate)), "other")
        groups[name] = group
        found.append((name, group, ends, gate))

    # The follower's bias branch touches only the current source's gate net.
    bias = {gate for _, group, ends, gate in found if group == "follower" and "out" in ends}
    bias -= SUPPLIES | {"lna_out", "col"}
    for name, group, ends, gate in found:
        if group == "other" and (gate in bias or ends & bias):
            groups[name] = "follower"
    return groups


def listing_values(listing):
    """Integrated input noise by name from 'print all', in V."""
    values = {}
    for line in listing.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("inoise_total"):
            continue
        try:
            value = float(words[2])
        except ValueError as error:
            raise MeasureError(f"unparsed noise line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise of {value} in: {line.strip()}")
        values[words[0]] = value
    if not values.get("inoise_total"):
        raise MeasureError("the noise listing holds no inoise_total")
    return values


def group_power(values, groups):
    """Noise power in V2 by group, the unnamed rest under 'other'."""
    power = dict.fromkeys([group for group, _ in GROUPS] + ["other"], 0.0)
    for name, group in groups.items():
        power[group] += values.get(f"inoise_total.{name}", 0.0) ** 2
    named = sum(value for group, value in power.items() if group != "other")
    if named <= 0:
        raise MeasureError("the noise listing names none of the channel's devices")
    power["other"] = max(values["inoise_total"] ** 2 - named, 0.0)
    return power


def noise_shares(listing, groups):
    """Percent of the integrated noise power by group, from 'print all'."""
    values = listing_values(listing)
    power = group_power(values, groups)
    total = values["inoise_total"] ** 2
    return {group: 100 * value / total for group, value in power.items()}


# BSIM4's own names for a device's channel thermal and flicker parts
THERMAL = "id"
FLICKER = "1overf"
TABLE = ("lna_nmos_thermal", "lna_nmos_flicker", "lna_pmos_thermal", "lna_pmos_flicker",
         "sw1", "gate_drive", "follower", "rest")
PARTS_TOLERANCE = 0.01


def lna_parts(values, name):
    """Thermal and flicker power of one LNA device, V2.

    Thermal is every part but flicker: the channel's own plus the small
    terminal resistances, so the two add up to the device's total.
    """
    prefix = f"inoise_total.{name}."
    parts = {key[len(prefix):]: value for key, value in values.items()
             if key.startswith(prefix)}
    if f"inoise_total.{name}" not in values:
        raise MeasureError(f"the noise listing has no LNA device {name}")
    for part in (THERMAL, FLICKER):
        if part not in parts:
            raise MeasureError(f"the noise listing has no {part} part of {name}")
    total = values[f"inoise_total.{name}"] ** 2
    summed = sum(value ** 2 for value in parts.values())
    if abs(summed - total) > PARTS_TOLERANCE * total:
        raise MeasureError(f"the parts of {name} give {summed:.4g} V2 against its "
                           f"total of {total:.4g} V2")
    flicker = parts[FLICKER] ** 2
    return summed - flicker, flicker


def noise_table(listing, groups):
    """Noise power at the source by table row, as (uV2, percent)."""
    values = listing_values(listing)
    power = group_power(values, groups)
    rows = dict.fromkeys(TABLE, 0.0)
    lna = [name for name, group in groups.items() if group == "lna"]
    kinds = {name: "nmos" if "__nfet" in name.rsplit(".", 1)[-1] else "pmos" for name in lna}
    for kind in ("nmos", "pmos"):
        if kind not in kinds.values():
            raise MeasureError(f"the channel has no LNA {kind} device")
    for name in lna:
        thermal, flicker = lna_parts(values, name)
        rows[f"lna_{kinds[name]}_thermal"] += thermal
        rows[f"lna_{kinds[name]}_flicker"] += flicker
    rows["sw1"] = power["sw1_series"] + power["sw1_shunt"]
    rows["gate_drive"] = power["ser_g"] + power["shu_g"]
    rows["follower"] = power["follower"]
    total = values["inoise_total"] ** 2
    rows["rest"] = max(total - sum(rows.values()), 0.0)
    return {row: (1e12 * value, 100 * value / total) for row, value in rows.items()}


def alter_lines(switches):
    return [f"altermod {name} tnoimod = 0" for name in switches]


def control_lines(altered, series):
    conductance = " + ".join(f"@{name}[gds]" for name in series)
    lines = [
        f"let r_sw1_ohm = 1 / ({conductance})",
        "let sw1_4ktr_nv = 1e9 * sqrt(4 * 1.380649e-23 * v(kelvin) * r_sw1_ohm)",
        "print r_sw1_ohm sw1_4ktr_nv",
    ]
    return lines + alter_lines(altered)


def channel_netlist(cells, scope=CHANNEL_SCOPE):
    """The netlist's text, with the cell's files added until it is listed."""
    with open(cells) as handle:
        text = handle.read()
    listed = scope.cell in netlist.read_subcircuits(text)
    if not listed:
        for path in scope.files:
            with open(path) as handle:
                text += "\n" + handle.read()
    return text, listed


def write_deck(header, cells, template, inserted_lines, listed, deck_name=DECK,
               scope=CHANNEL_SCOPE):
    body = []
    inserted = False
    for line in template.splitlines():
        if listed and line.strip().lower().startswith(".include $root/spice/"):
            continue
        line = line.replace("$ROOT", os.getcwd())
        if listed:
            for schematic, flat in scope.probes:
                line = line.replace(schematic, flat)
        body.append(line)
        if line.strip() == MARKER:
            body += inserted_lines
            inserted = True
    if not inserted:
        raise MeasureError(f"{deck_name} has no line '{MARKER}'")
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {cells}"] + rest) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--column"]):
        print(f"noise: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 2
    scope = COLUMN_SCOPE if arguments else CHANNEL_SCOPE
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        # Until the core is listed, the channel comes from the deck's own file.
        text, listed = channel_netlist(cells, scope)
        switches, series = switch_devices(text, scope=scope)
        candidates = high_voltage_devices(text, scope=scope)
        groups = device_groups(text, scope=scope)
        with open(scope.deck) as handle:
            template = handle.read()

        # Operating state of every 5 V device
        deck = write_deck(header, cells, template, state_lines(candidates), listed,
                          scope.deck, scope)
        result = run_deck(deck, folder, "noise_state.sp")
        if result.returncode != 0:
            raise MeasureError("the operating-point run failed (noise_state.sp)")
        states = read_states(result.stdout, len(candidates))
        quiet = on_at_zero_drain(candidates, states)

        # Noise with every such device and SW2 at tnoimod 0
        altered = switches + [name for name in quiet if name not in switches]
        deck = write_deck(header, cells, template, control_lines(altered, series), listed,
                          scope.deck, scope)
    except (OSError, MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    result = run_deck(deck, folder, "noise_run.sp")
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or "vn_uvrms" not in result.stdout:
        print("noise: the ngspice run failed or gave no noise figure", file=sys.stderr)
        return 1

    try:
        with open(os.path.join(folder, LISTING)) as handle:
            listing = handle.read()
        shares = noise_shares(listing, groups)
        table = noise_table(listing, groups)
    except (OSError, MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"tnoimod_devices = {len(altered)}")
    for group, share in shares.items():
        print(f"share_{group}_pct = {share:.4g}")
    print(f"share_gate_drive_pct = {shares['ser_g'] + shares['shu_g']:.4g}")

    # Noise table, uV2 at the source
    for row, (uv2, share) in table.items():
        if row.startswith("lna_") or row in ("sw1", "rest"):
            print(f"share_{row}_pct = {share:.4g}")
        print(f"{row}_uv2 = {uv2:.4g}")
    if scope is COLUMN_SCOPE:
        added = shares["select"] + shares["power_gate"]
        vn = float(re.findall(r"^vn_uvrms\s*=\s*(\S+)", result.stdout, flags=re.M)[-1])
        print(f"additions_uv2 = {added / 100 * vn ** 2:.4g}")
    return 0


def run_deck(deck, folder, name):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(deck)
    return subprocess.run(["ngspice", "-b", path], cwd=folder,
                          capture_output=True, text=True)


if __name__ == "__main__":
    sys.exit(main())
