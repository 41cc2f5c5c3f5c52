# -----------------------------------------------------------------------------
#  lef.py    Checks of the core's and the column's LEF views
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

METALS = ("met1", "met2", "met3", "met4", "met5")

# Cut, spacing, enclosure (across, along) on the lower and upper metal, and
# the kit's average DC limit at 90 C in mA a cut
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.17, (0.085, 0.055), (0.055, 0.085), 0.29),
    "via2": ("met2", "met3", 0.20, 0.20, (0.040, 0.085), (0.065, 0.065), 0.48),
    "via3": ("met3", "met4", 0.20, 0.20, (0.090, 0.060), (0.065, 0.065), 0.48),
    "via4": ("met4", "met5", 0.80, 0.80, (0.190, 0.190), (0.310, 0.310), 2.49),
}

# Average DC limit at 90 C, mA per um of width
METAL_LIMITS = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}

# Supply pins are sized for their current at this share of the kit's limit.
DERATE = 0.5

# Supply current through each pin at ff_hot, mA. The core's are the branch
# currents that "signoff sim signoff/loirx_rx.toml em --corner ff_hot" prints.
# The column's come from a copy of benches/col_power.spice with 0 V sources in
# vss and pcom, run by hand at ff_hot with pixel 0 selected. vddhv and pcom
# carry leakage alone.
CURRENTS = {
    "loirx_rx":  {"vdd": 0.7933, "vddhv": 1.1e-6, "vss": 0.7933},
    "loirx_col": {"vdd": 0.7683, "vddhv": 8.8e-6, "vss": 0.7683, "pcom": 1.2e-6},
}

SUPPLY_USE = {"vdd": "POWER", "vddhv": "POWER", "vss": "GROUND", "pcom": "GROUND"}

FRAME_INPUTS = ("shunt_on", "series_on", "reset_on")
ROWS = 8

# The column's supply pins must lie within this distance of its foot edge.
FOOT_BAND = 10.0

TILE = "loirx_px"
SENSITIVE = "lna_in"


class LefError(ValueError):
    """A LEF or layout file that cannot be read."""


# ------------------------------------------------------------------------------
#  Expected pins
# ------------------------------------------------------------------------------

def expected_pins(cell):
    """Direction and use of every pin the cell must have."""
    if cell not in CURRENTS:
        raise LefError(f"no checks known for cell {cell}")
    pins = {name: ("INOUT", use) for name, use in SUPPLY_USE.items()
            if name in CURRENTS[cell]}
    pins["out"] = ("OUTPUT", "ANALOG")
    for name in FRAME_INPUTS:
        pins[name] = ("INPUT", "SIGNAL")
    if cell == "loirx_rx":
        pins["inner"] = ("INOUT", "ANALOG")
    else:
        for row in range(ROWS):
            pins[f"inner{row}"] = ("INOUT", "ANALOG")
            pins[f"row_sel{row}"] = ("INPUT", "SIGNAL")
    return pins


def required_pins(cell):
    return set(expected_pins(cell))


# ------------------------------------------------------------------------------
#  LEF reader
# ------------------------------------------------------------------------------

def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise LefError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise LefError(f"{where}: '{token}' is not finite")
    return value


class Tokens:
    def __init__(self, text):
        text = re.sub(r"#[^\n]*", "", text)
        self.items = text.replace(";", " ; ").split()
        self.position = 0

    def next(self, where):
        if self.position >= len(self.items):
            raise LefError(f"the file ends inside {where}")
        token = self.items[self.position]
        self.position += 1
        return token

    def statement(self, where):
        """Tokens up to the next ';', which is consumed."""
        values = []
        while True:
            token = self.next(where)
            if token == ";":
                return values
            values.append(token)

    def done(self):
        return self.position >= len(self.items)


def read_rect(values, where):
    if len(values) != 4:
        raise LefError(f"{where}: RECT needs four numbers, has {len(values)}")
    x1, y1, x2, y2 = (number(value, where) for value in values)
    if x2 <= x1 or y2 <= y1:
        raise LefError(f"{where}: RECT {x1} {y1} {x2} {y2} has no area")
    return (x1, y1, x2, y2)


def read_shapes(tokens, where):
    """(layer, rect) pairs up to the block's END."""
    shapes = []
    layer = None
    while True:
        keyword = tokens.next(where)
        if keyword == "END":
            return shapes
        values = tokens.statement(where)
        if keyword == "LAYER":
            if not values:
                raise LefError(f"{where}: LAYER has no name")
            layer = values[0]
        elif keyword == "RECT":
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            shapes.append((layer, read_rect(values, where)))
        elif keyword in ("POLYGON", "VIA", "PATH"):
            raise LefError(f"{where}: {keyword} shapes are not handled")


def read_pin(tokens, name):
    where = f"pin {name}"
    pin = {"direction": None, "use": None, "shapes": []}
    while True:
        keyword = tokens.next(where)
        if keyword == "END":
            end = tokens.next(where)
            if end != name:
                raise LefError(f"{where} ends as '{end}'")
            return pin
        if keyword == "PORT":
            pin["shapes"].extend(read_shapes(tokens, where))
            continue
        values = tokens.statement(where)
        if keyword == "DIRECTION" and values:
            pin["direction"] = values[0].upper()
        elif keyword == "USE" and values:
            pin["use"] = values[0].upper()


def read_lef(text, cell):
    """Origin, size, pins and obstructions of the named macro."""
    tokens = Tokens(text)
    macro = None
    library_ended = False
    while not tokens.done():
        keyword = tokens.next("the file")
        if keyword == "MACRO":
            name = tokens.next("a MACRO line")
            body = read_macro(tokens, name)
            if name == cell:
                macro = body
        elif keyword == "END":
            if tokens.next("the file") == "LIBRARY":
                library_ended = True
        else:
            tokens.statement(f"the {keyword} statement")
    if not library_ended:
        raise LefError("the file has no END LIBRARY, so it is cut short")
    if macro is None:
        raise LefError(f"the file has no macro {cell}")
    if macro["size"] is None:
        raise LefError(f"macro {cell} has no SIZE")
    return macro


def read_macro(tokens, name):
    where = f"macro {name}"
    macro = {"origin": (0.0, 0.0), "size": None, "pins": {}, "obs": []}
    while True:
        keyword = tokens.next(where)
        if keyword == "END":
            end = tokens.next(where)
            if end != name:
                raise LefError(f"{where} ends as '{end}'")
            return macro
        if keyword == "PIN":
            pin_name = tokens.next(where)
            macro["pins"][pin_name] = read_pin(tokens, pin_name)
        elif keyword == "OBS":
            macro["obs"].extend(read_shapes(tokens, f"{where} OBS"))
        else:
            values = tokens.statement(where)
            if keyword == "ORIGIN":
                if len(values) != 2:
                    raise LefError(f"{where}: ORIGIN needs two numbers")
                macro["origin"] = tuple(number(value, where) for value in values)
            elif keyword == "SIZE":
                if len(values) != 3 or values[1] != "BY":
                    raise LefError(f"{where}: SIZE is not 'W BY H'")
                macro["size"] = (number(values[0], where), number(values[2], where))


def block_rect(macro):
    """The block's outline in the LEF's geometry coordinates."""
    x0, y0 = macro["origin"]
    width, height = macro["size"]
    return (-x0, -y0, -x0 + width, -y0 + height)


# ------------------------------------------------------------------------------
#  Rectangles
# ------------------------------------------------------------------------------

EPSILON = 1e-6


def overlaps(a, b):
    return (min(a[2], b[2]) - max(a[0], b[0]) > EPSILON and
            min(a[3], b[3]) - max(a[1], b[1]) > EPSILON)


def subtract(rects, hole):
    pieces = []
    for rect in rects:
        if not overlaps(rect, hole):
            pieces.append(rect)
            continue
        x1, y1, x2, y2 = rect
        hx1, hy1, hx2, hy2 = hole
        if hy1 > y1:
            pieces.append((x1, y1, x2, hy1))
        if hy2 < y2:
            pieces.append((x1, hy2, x2, y2))
        low, high = max(y1, hy1), min(y2, hy2)
        if hx1 > x1:
            pieces.append((x1, low, hx1, high))
        if hx2 < x2:
            pieces.append((hx2, low, x2, high))
    return [piece for piece in pieces
            if piece[2] - piece[0] > EPSILON and piece[3] - piece[1] > EPSILON]


def uncovered(rect, covers):
    """Parts of rect that no cover reaches."""
    left = [rect]
    for cover in covers:
        left = subtract(left, cover)
        if not left:
            break
    return left


# ------------------------------------------------------------------------------
#  Cut arrays
# ------------------------------------------------------------------------------

def cuts_along(length, cut, spacing, enclosure):
    count = math.floor((length - 2 * enclosure + spacing) / (cut + spacing) + 1e-9)
    return max(count, 0)


def cut_array(width, height, via, layer):
    """Largest array of the via's cuts that fits a rectangle on layer."""
    lower, upper, cut, spacing, lower_enclosure, upper_enclosure, _ = VIAS[via]
    if layer not in (lower, upper):
        raise LefError(f"{via} does not land on {layer}")
    across, along = lower_enclosure if layer == lower else upper_enclosure
    return max(cuts_along(width, cut, spacing, across) *
               cuts_along(height, cut, spacing, along),
               cuts_along(width, cut, spacing, along) *
               cuts_along(height, cut, spacing, across))


def rect_problems(layer, rect, current):
    """Why one pin rectangle cannot carry current (mA), or nothing."""
    if layer not in METAL_LIMITS:
        return [f"is on {layer}, which has no current limit"]
    width, height = rect[2] - rect[0], rect[3] - rect[1]
    problems = []
    metal = min(width, height) * METAL_LIMITS[layer] * DERATE
    if metal < current:
        problems.append(f"is {min(width, height):.3f} um wide on {layer}, "
                        f"{metal:.3f} mA at half the limit against {current:.4g} mA")
    fitted = 0
    for via, (lower, upper, *_, limit) in VIAS.items():
        if layer not in (lower, upper):
            continue
        cuts = cut_array(width, height, via, layer)
        if cuts == 0:
            continue
        fitted += 1
        capacity = cuts * limit * DERATE
        if capacity < current:
            problems.append(f"fits {cuts} {via} cuts, {capacity:.3f} mA at half "
                            f"the limit against {current:.4g} mA")
    if fitted == 0:
        problems.append(f"fits no via cut on {layer}")
    return problems


def supply_problems(name, pin, current):
    """A supply pin passes where one of its rectangles carries the current."""
    if not pin["shapes"]:
        return [f"supply pin {name} has no shapes"]
    found = []
    for layer, rect in pin["shapes"]:
        problems = rect_problems(layer, rect, current)
        if not problems:
            return []
        found.extend(f"supply pin {name} at {format_rect(rect)} {problem}"
                     for problem in problems)
    return found


def format_rect(rect):
    return "(" + " ".join(f"{value:.3f}" for value in rect) + ")"


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

def read_mag(path):
    """Paint by type, labels and subcell uses of a .mag file, in um."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise LefError(f"{path} is not a Magic layout")

    # A file without magscale is in lambda, 0.01 um here.
    unit = 0.01
    paint, labels, uses = {}, [], []
    section = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale" and len(fields) == 3:
            unit = 0.01 * int(fields[1]) / int(fields[2])
        elif fields[0] == "<<":
            section = fields[1]
        elif fields[0] == "rect" and len(fields) == 5:
            paint.setdefault(section, []).append(
                tuple(int(value) * unit for value in fields[1:5]))
        elif fields[0] == "rlabel" and len(fields) >= 8:
            rect = tuple(int(value) * unit for value in fields[2:6])
            labels.append((fields[1], rect, fields[7]))
        elif fields[0] == "use" and len(fields) >= 3:
            uses.append({"cell": fields[1], "name": fields[2], "transform": None})
        elif fields[0] == "transform" and len(fields) == 7 and uses:
            a, b, c, d, e, f = (int(value) for value in fields[1:])
            uses[-1]["transform"] = (a, b, c * unit, d, e, f * unit)
    return {"paint": paint, "labels": labels, "uses": uses}


def touches(a, b):
    """Shared area or a shared edge, as Magic connects paint."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= -EPSILON and dy >= -EPSILON and (dx > EPSILON or dy > EPSILON)


def net_region(layout, name, path):
    """The cell's own metal2 that joins the label, as rectangles in um."""
    starts = [rect for layer, rect, label in layout["labels"]
              if label == name and layer == "metal2"]
    if not starts:
        raise LefError(f"{path} has no metal2 label {name}")
    shapes = [rect for kind in ("metal2", "via1", "via2")
              for rect in layout["paint"].get(kind, [])]
    region = []
    frontier = list(starts)
    while frontier:
        rect = frontier.pop()
        joined = [shape for shape in shapes if touches(shape, rect)]
        shapes = [shape for shape in shapes if not touches(shape, rect)]
        region.extend(joined)
        frontier.extend(joined)
    return region or starts


def place(rect, transform):
    a, b, c, d, e, f = transform
    xs = (a * rect[0] + b * rect[1] + c, a * rect[2] + b * rect[3] + c)
    ys = (d * rect[0] + e * rect[1] + f, d * rect[2] + e * rect[3] + f)
    return (min(xs), min(ys), max(xs), max(ys))


def sensitive_regions(cell, layout_folder):
    """lna_in's metal2 in the core, or in every tile of the column."""
    path = os.path.join(layout_folder, f"{cell}.mag")
    layout = read_mag(path)
    if cell == "loirx_rx":
        return net_region(layout, SENSITIVE, path)

    tile_path = os.path.join(layout_folder, f"{TILE}.mag")
    tile = net_region(read_mag(tile_path), SENSITIVE, tile_path)
    tiles = [use for use in layout["uses"] if use["cell"] == TILE]
    if len(tiles) != ROWS:
        raise LefError(f"{path} places {len(tiles)} tiles, not {ROWS}")
    regions = []
    for use in tiles:
        if use["transform"] is None:
            raise LefError(f"{path}: tile {use['name']} has no transform")
        regions.extend(place(rect, use["transform"]) for rect in tile)
    return regions


# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

def keepout_problems(macro, regions):
    problems = []
    for metal in METALS:
        covers = [rect for layer, rect in macro["obs"] if layer == metal]
        for region in regions:
            left = uncovered(region, covers)
            if left:
                problems.append(f"{metal} is open over {SENSITIVE} at "
                                f"{format_rect(left[0])}")
            for name, pin in macro["pins"].items():
                for layer, rect in pin["shapes"]:
                    if layer == metal and overlaps(rect, region):
                        problems.append(f"pin {name} lies over {SENSITIVE} "
                                        f"on {metal} at {format_rect(rect)}")
    return problems


def pin_problems(macro, cell):
    problems = []
    expected = expected_pins(cell)
    pins = macro["pins"]
    for name in sorted(required_pins(cell) - set(pins)):
        problems.append(f"pin {name} is missing")
    for name, pin in pins.items():
        if name not in expected:
            problems.append(f"pin {name} is not a pin of {cell}")
            continue
        direction, use = expected[name]
        if pin["use"] != use:
            problems.append(f"pin {name} has USE {pin['use'] or 'none'}, not {use}")
        if pin["direction"] != direction:
            problems.append(f"pin {name} has DIRECTION "
                            f"{pin['direction'] or 'none'}, not {direction}")
    return problems


def foot_problems(macro):
    foot = block_rect(macro)[1]
    problems = []
    for name in SUPPLY_USE:
        for layer, rect in macro["pins"].get(name, {"shapes": []})["shapes"]:
            if rect[3] - foot > FOOT_BAND:
                problems.append(f"pin {name} reaches {rect[3] - foot:.3f} um from "
                                f"the foot edge, more than {FOOT_BAND} um")
    return problems


def check(text, cell, layout_folder):
    """Every problem of the LEF text for the cell, as sentences."""
    macro = read_lef(text, cell)
    problems = pin_problems(macro, cell)
    for name, current in CURRENTS[cell].items():
        if name in macro["pins"]:
            problems.extend(supply_problems(name, macro["pins"][name], current))
    if cell == "loirx_col":
        problems.extend(foot_problems(macro))
    problems.extend(keepout_problems(macro, sensitive_regions(cell, layout_folder)))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loirx.lef",
                                     description="Check a LEF view of the core or column.")
    parser.add_argument("lef")
    parser.add_argument("--cell", required=True, choices=sorted(CURRENTS))
    parser.add_argument("--layout", default=os.path.join("build", "layout"),
                        help="folder of the built .mag files")
    args = parser.parse_args(argv)
    try:
        with open(args.lef) as handle:
            text = handle.read()
        problems = check(text, args.cell, args.layout)
    except OSError as error:
        print(f"lef: cannot read {args.lef}: {error.strerror}", file=sys.stderr)
        return 1
    except LefError as error:
        print(f"lef: {args.lef}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"lef: {args.lef}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"lef: {args.lef}: {args.cell} passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
