# -----------------------------------------------------------------------------
#  rails.py    Column rails' resistance between the extracted tiles
# -----------------------------------------------------------------------------

"""The extracted column holds no wire resistance, so each rail is one net.
This splits vdd, vss, vddhv and pcom into one node a tile, by the pixel that
each device or capacitor serves, and joins the tiles' nodes by the rail's
resistance: the sheet resistance of its layer times the distance between
tile centres, over the width that the layout scripts draw. The last
segment runs from the foot's tile to the pins at the bottom edge.

A device serves pixel k where one of its nets is that pixel's (xpxk_...,
innerk, row_selk). A part on the rails and shared lines alone (the buffer,
the wiring between the tracks) is placed at the foot.
"""

import argparse
import math
import os
import re
import subprocess
import sys

from loirx import netlist
from loirx.em import read_variables, size_of
from loirx.measure import MeasureError

CELL    = "loirx_col"
PIXELS  = 8
RAILS   = ("vdd", "vss", "vddhv", "pcom")

# Sheet resistance at the typical corner, ohm a square (Magic's sky130A
# technology file)
SHEET = {"metal4": 0.047, "metal5": 0.029}

# Rail, script, width variable, layer
WIDTHS = {
    "vdd":   (os.path.join("layout", "loirx_px.tcl"), "strap_w",    "metal4"),
    "vss":   (os.path.join("layout", "loirx_px.tcl"), "strap_w",    "metal4"),
    "vddhv": (os.path.join("layout", "loirx_px.tcl"), "hv_strap_w", "metal4"),
    "pcom":  (os.path.join("layout", "wiring.tcl"),   "pcom_w",     "metal5"),
}
TILE_SCRIPT = os.path.join("layout", "loirx_px.tcl")
COLUMN_MAG  = os.path.join("build", "layout", "loirx_col.mag")

PIXEL_NET = re.compile(r"^(?:xpx(\d+)_.*|inner(\d+)|row_sel(\d+))$")


# ------------------------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------------------------

def script_value(path, name):
    try:
        with open(path) as handle:
            variables = read_variables(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return size_of(variables, (name,), path)


def tile_origins(text, path=COLUMN_MAG, pixels=PIXELS):
    """Each tile's lower edge in um, from the column's .mag placements."""
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, flags=re.M)
    unit = 0.01 * (int(scale.group(1)) / int(scale.group(2)) if scale else 1.0)
    found = {}
    for name, y in re.findall(r"^use\s+loirx_px\s+xpx(\d+)\s*\n(?:.*\n)*?"
                              r"transform\s+1\s+0\s+-?\d+\s+0\s+1\s+(-?\d+)", text, flags=re.M):
        found[int(name)] = int(y) * unit
    missing = [k for k in range(pixels) if k not in found]
    if missing:
        raise MeasureError(f"{path} places no tile xpx{missing[0]}")
    return [found[k] for k in range(pixels)]


def segment_lengths(origins, tile_height):
    """Rail lengths between tile centres, pixel 0 at the far end, and from
    the last tile's centre down to the bottom edge."""
    order = sorted(range(len(origins)), key=lambda k: -origins[k])
    if order != list(range(len(origins))):
        raise MeasureError("the tiles are not stacked with pixel 0 at the top")
    lengths = [origins[k] - origins[k + 1] for k in range(len(origins) - 1)]
    if any(abs(length - tile_height) > 1e-6 for length in lengths):
        raise MeasureError(f"tiles are not at the {tile_height} um pitch: {lengths}")
    return lengths + [origins[-1] + tile_height / 2]


def rail_resistances(lengths, widths):
    """Ohms of each rail's segments, from lengths and (width, layer)."""
    table = {}
    for rail, (width, layer) in widths.items():
        if layer not in SHEET:
            raise MeasureError(f"no sheet resistance for {layer}")
        if not width > 0:
            raise MeasureError(f"{rail} has width {width}")
        table[rail] = [SHEET[layer] * length / width for length in lengths]
    return table


def drawn_resistances(mag=COLUMN_MAG):
    try:
        with open(mag) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {mag}: {error}") from error
    height = script_value(TILE_SCRIPT, "tile_h")
    lengths = segment_lengths(tile_origins(text, mag), height)
    widths = {rail: (script_value(script, name), layer)
              for rail, (script, name, layer) in WIDTHS.items()}
    return rail_resistances(lengths, widths), widths, lengths


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

def pixel_of(nodes):
    """The pixel that a part serves, or None for a shared part."""
    pixels = set()
    for node in nodes:
        match = PIXEL_NET.match(node)
        if match:
            pixels.add(int(next(group for group in match.groups() if group)))
    if len(pixels) > 1:
        # Coupling between two tiles' nets sits at their common edge, and
        # the lower-numbered tile is taken.
        return min(pixels)
    return pixels.pop() if pixels else None


def part_nodes(words):
    """Node positions of one element line: X devices and two-terminal parts."""
    kind = words[0][0].lower()
    if kind == "x":
        names = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
        return names[:-1]
    if kind in "crl":
        return [1, 2]
    raise MeasureError(f"unexpected element {words[0]} in the extracted column")


def split_rails(text, cell=CELL, name=None, resistances=None, common="pcom",
                meters=False, pixels=PIXELS):
    """The column as a new subcircuit with its rails split by tile.

    Ports are the column's own, then each rail's tile node, rail_t0 to
    rail_t7, so that a bench can reference each PMUT to its tile. With
    common = "vss", the shunts' pcom terminals go to each tile's vss, the
    fault that the common return removes. With meters, each tile's devices
    reach the rail through a 0 V source vmeter_rail_k.
    """
    subcircuits = netlist.read_subcircuits(text)
    if cell not in subcircuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if common not in ("pcom", "vss"):
        raise MeasureError(f"unknown common return {common}")
    ports, body = subcircuits[cell]
    missing = [rail for rail in RAILS if rail not in ports]
    if missing:
        raise MeasureError(f"{cell} has no port {missing[0]}")
    if resistances is None or sorted(resistances) != sorted(RAILS):
        raise MeasureError("a resistance table for every rail is needed")

    placed = 0
    lines = []
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            lines.append(line)
            continue
        positions = part_nodes(words)
        nodes = [words[index].lower() for index in positions]
        pixel = pixel_of(nodes)
        for index, node in zip(positions, nodes):
            if node == "pcom" and common == "vss":
                node = "vss"
            if node in RAILS:
                if pixel is None:
                    words[index] = node
                else:
                    words[index] = f"{node}_{'d' if meters else 't'}{pixel}"
                    placed += 1
        lines.append(" ".join(words))
    if not placed:
        raise MeasureError(f"no device of {cell} was placed in a tile")

    name = name or f"{cell}_rails"
    taps = [f"{rail}_t{k}" for rail in RAILS for k in range(pixels)]
    out = [f".subckt {name} " + " ".join(ports + taps)]
    out += lines
    for rail in RAILS:
        segments = resistances[rail]
        if len(segments) != pixels:
            raise MeasureError(f"{rail} has {len(segments)} segments, not {pixels}")
        for k in range(pixels):
            if meters:
                out.append(f"vmeter_{rail}_{k} {rail}_t{k} {rail}_d{k} 0")
            below = f"{rail}_t{k + 1}" if k + 1 < pixels else rail
            out.append(f"rrail_{rail}_{k} {rail}_t{k} {below} {segments[k]:.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------

INCLUDE_MARK = "* Split column"


def write_deck(header, cells, template, subcircuits):
    body = []
    inserted = False
    for line in template.splitlines():
        body.append(line.replace("$ROOT", os.getcwd()))
        if line.strip() == INCLUDE_MARK:
            body.append(subcircuits.rstrip("\n"))
            inserted = True
    if not inserted:
        raise MeasureError(f"the deck has no line '{INCLUDE_MARK}'")
    return "\n".join([body[0], f".include {header}", f".include {cells}"] + body[1:]) + "\n"


def figure(output, name):
    matches = re.findall(rf"^{name}\s*=\s*(\S+)", output, flags=re.M)
    if not matches:
        raise MeasureError(f"the run printed no {name}")
    try:
        value = float(matches[-1])
    except ValueError as error:
        raise MeasureError(f"{name} is '{matches[-1]}'") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def isolation_figures(output):
    """Isolation of the far pixel with each return, from the run's gains.

    Each gain is the output at 2.4 MHz per volt of source: the selected
    pixel's own, and that of the seven other sources together, in phase.
    """
    result = {}
    for case in ("pcom", "vss"):
        selected = figure(output, f"gain_{case}_db")
        neighbours = figure(output, f"leak_{case}_db")
        result[f"gain_{case}_db"] = selected
        result[f"leak_{case}_db"] = neighbours
        result[f"isolation_{case}_db"] = selected - neighbours
    result["isolation_db"] = result["isolation_pcom_db"]
    result["return_gain_db"] = result["isolation_pcom_db"] - result["isolation_vss_db"]
    return result


def standby_figures(output, rails=("vdd", "vddhv")):
    """Standby power of one tile by rail, from its meters' mean currents."""
    result = {}
    total = 0.0
    for rail in rails:
        power = figure(output, f"standby_{rail}_w")
        if power < 0:
            raise MeasureError(f"the standby tile gives {power:g} W to {rail}")
        result[f"standby_{rail}_nw"] = 1e9 * power
        total += power
    result["standby_uw"] = 1e6 * total
    return result


BENCHES = {
    "isolation": (os.path.join("benches", "col_isolation.spice"), isolation_figures, False),
    "standby":   (os.path.join("benches", "col_standby.spice"), standby_figures, True),
}


def run(bench, header, cells, folder):
    deck_path, compute, meters = BENCHES[bench]
    with open(cells) as handle:
        text = handle.read()
    if CELL not in netlist.read_subcircuits(text):
        raise MeasureError(f"the netlist holds no {CELL}; the rails are split on the "
                           "extracted column only")
    resistances, widths, lengths = drawn_resistances()
    subcircuits = split_rails(text, resistances=resistances, meters=meters)
    subcircuits += split_rails(text, name=f"{CELL}_vss", resistances=resistances,
                               common="vss", meters=meters)
    with open(deck_path) as handle:
        deck = write_deck(header, cells, handle.read(), subcircuits)
    path = os.path.join(folder, f"{bench}_rails.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path}")
    figures = compute(result.stdout)
    for rail in RAILS:
        figures[f"r_{rail}_tile_ohm"] = resistances[rail][0]
        figures[f"r_{rail}_foot_ohm"] = resistances[rail][-1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Column benches with the rails' resistance")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"rails: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = run(args.bench, header, cells, folder)
    except (OSError, MeasureError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
