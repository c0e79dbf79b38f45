#!/usr/bin/env python3
"""Draw npn_array, the common-centroid matrix of unit npn13G2 devices, and measure it."""

import argparse
import os
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

# KIT CELL
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_CELL = "npn13G2"
UNIT_CELL = "npn_unit"  # the kit's cell under a name that no model uses
TOP_CELL = "npn_array"
PITCH_X = 6.70  # the kit cell's extent, so that neighbouring pSD frames abut
PITCH_Y = 7.11

# GDS LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)
LABEL_TYPE = 25

# RULES FROM THE SG13G2 LAYOUT RULES (um)
CNT_A = 0.16  # Cnt.a
VIA_SIZE = 0.19  # V1.a, V2.a, V3.a
VIA_ENDCAP = 0.05  # V1.c1, M2.c1, M3.c1, M4.c1
M3_B = 0.21  # M3.b
LU_B = 20.0  # LU.b, N+Activ in PWell to a pSD-PWell tie
WIDE_RULES = {  # layer: [(rule, wider than, parallel run above, space)]
    "Metal1": [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
    "Metal2": [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)],
    "Metal3": [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)],
    "Metal4": [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)],
    "Metal5": [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5, "TopMetal2": TOP_METAL2}

# WIRE CAPACITANCE, NOMINAL (aF/um2 to substrate, aF/um fringe, aF/um sidewall and its offset in um)
# Coefficients of the kit's Magic extraction rules; overlaps between metals are left out.
WIRE_CAPACITANCE = {
    METAL1: (35.015, 39.585, 28.735, -0.057),
    METAL2: (18.180, 34.798, 40.981, -0.033),
    METAL3: (11.994, 31.352, 37.679, -0.045),
    METAL4: (8.948, 29.083, 49.526, 0.004),
}
COUPLING_REACH = 1.0

# UNIT GROUPS
UNITS_PER_LSB = 10
GROUPS = {"REF": 32, **{f"S{index}": 32 for index in range(7)}, **{f"B{index}": 2 ** index for index in range(5)}}
SITES = 56  # square matrix, outer ring of dummies
DUMMY = None

# KIT CELL TERMINALS, AS DRAWN IN npn13G2 (um, about its origin)
BASE_BAR = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR_BAR = (-0.925, 1.01, 0.925, 1.25)
EMITTER_STRIP = (-0.35, -0.785, 0.35, 0.77)
EMITTER_PAD = (-0.925, -0.785, 0.925, 0.77)
RING_TOP = (3.08, 3.58)
RING_BOTTOM = (-3.13, -2.63)

# WIRING WITHIN A ROW (um, about the cell origin)
TIE_CONTACTS = [-2.88 + 0.64 * index for index in range(10)]
BASE_LINE = (-1.92, -1.68)  # Metal1 under every base bar, clear of a dummy's
BASE_TAB = (-0.30, 0.30)
COLLECTOR_RUN = (-0.925, 1.75)  # Metal1 from the collector bar to the Metal2 jog
JOG_X = 1.545
JOG_WIDTH = 0.26
STUB = (-0.30, 0.30)  # Metal2 from the emitter pad down to the tie line
STUB_BOTTOM = -3.03
TRACK_WIDTH = 0.22
TRACK_PITCH = TRACK_WIDTH + M3_B
TRACK_CENTRE = 0.225  # middle of the cell's height
# Metal3 tracks from the bottom of the row; C_REF has empty tracks beside it.
TRACKS = ["C_S0", "C_S1", "C_S2", "C_S3", "C_B0", "C_B1", "C_B2", None, "C_REF", None, None,
          "C_B3", "C_B4", "C_S4", "C_S5", "C_S6"]

# EDGE STRAPS
BASE_STRAP = (-5.35, -4.35)  # Metal2, left
VSS_STRAP = (-7.35, -6.35)  # Metal2, left
COLLECTOR_STRAP_WIDTH = 0.36  # Metal4, right
COLLECTOR_STRAP_PITCH = 0.80
COLLECTOR_STRAP_GAP = 1.30


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def collector(group):
    return f"C_{group}"


# PLACEMENT

def interleave(weights):
    """Names in an even mix, each as often as its weight (smooth weighted round robin)."""
    total, credit, order = sum(weights.values()), dict.fromkeys(weights, 0), []
    for _ in range(total):
        for name in credit:
            credit[name] += weights[name]
        pick = max(credit, key=credit.get)
        credit[pick] -= total
        order.append(pick)
    return order


def placement():
    """{(row, column): group or DUMMY} over the whole matrix. Each inner site is paired with its mirror through the centre."""
    grid = {(row, column): DUMMY for row in range(SITES) for column in range(SITES)}
    inner = range(1, SITES - 1)
    half = [(row, column) for row in inner[: len(inner) // 2] for column in inner]
    pairs = {group: units * UNITS_PER_LSB // 2 for group, units in GROUPS.items()}
    pairs[DUMMY] = len(half) - sum(pairs.values())
    for (row, column), group in zip(half, interleave(pairs)):
        grid[row, column] = grid[SITES - 1 - row, SITES - 1 - column] = group
    return grid


def site_origin(row, column):
    return column * PITCH_X, row * PITCH_Y


def moments(grid):
    """{group: (devices, centroid x, centroid y, mean square distance)} in um about the matrix centre."""
    middle = site_origin((SITES - 1) / 2, (SITES - 1) / 2)
    sums = defaultdict(lambda: [0, 0.0, 0.0, 0.0])
    for (row, column), group in grid.items():
        if group is DUMMY:
            continue
        x, y = site_origin(row, column)
        x, y = x - middle[0], y - middle[1]
        entry = sums[group]
        entry[0] += 1
        entry[1] += x
        entry[2] += y
        entry[3] += x * x + y * y
    return {group: (count, sx / count, sy / count, square_sum / count) for group, (count, sx, sy, square_sum) in sums.items()}


def off_centre(grid, tolerance=1e-6):
    """Groups whose centroid is not at the matrix centre."""
    return sorted(group for group, (_, x, y, _) in moments(grid).items() if abs(x) > tolerance or abs(y) > tolerance)


def track_y(row, net):
    return row * PITCH_Y + TRACK_CENTRE + TRACK_PITCH * (TRACKS.index(net) - (len(TRACKS) - 1) / 2)


# DRAWING

class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.nets = defaultdict(lambda: defaultdict(db.Region))

    def add(self, layer, shape, net=None):
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        if net:
            self.nets[net][layer].insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL_TYPE)).insert(db.Text(text, nm(x), nm(y)))


def unit_cell(layout, kit_path):
    kit = db.Layout()
    kit.read(str(kit_path))
    unit = layout.create_cell(UNIT_CELL)
    unit.copy_tree(kit.cell(KIT_CELL))
    extent = unit.dbbox()
    if (round(extent.width(), 3), round(extent.height(), 3)) != (PITCH_X, PITCH_Y):
        raise SystemExit(f"{KIT_CELL} is {extent.width():g} by {extent.height():g} um, not {PITCH_X} by {PITCH_Y}")
    return unit


def draw_site(drawing, grid, row, column):
    group = grid[row, column]
    x, y = site_origin(row, column)

    def at(left, bottom, right, top):
        return box(x + left, y + bottom, x + right, y + top)

    # substrate ties on both sides of the frame
    for ring_bottom, ring_top in (RING_TOP, RING_BOTTOM):
        for offset in TIE_CONTACTS:
            drawing.add(CONT, square(x + offset, y + (ring_bottom + ring_top) / 2, CNT_A))

    # emitter down to the tie line below
    drawing.add(METAL2, at(STUB[0], STUB_BOTTOM, STUB[1], EMITTER_PAD[1]), "VSS")
    drawing.add(VIA1, square(x, y + sum(RING_BOTTOM) / 2, VIA_SIZE))
    drawing.add(METAL2, at(*EMITTER_PAD), "VSS")
    drawing.add(METAL1, at(*EMITTER_STRIP), "VSS")

    if group is DUMMY:
        drawing.add(METAL1, at(EMITTER_STRIP[0], BASE_BAR[3], EMITTER_STRIP[2], EMITTER_STRIP[1]), "VSS")
        drawing.add(METAL1, at(EMITTER_STRIP[0], EMITTER_STRIP[3], EMITTER_STRIP[2], COLLECTOR_BAR[1]), "VSS")
        drawing.add(METAL1, at(*BASE_BAR), "VSS")
        drawing.add(METAL1, at(*COLLECTOR_BAR), "VSS")
        return

    drawing.add(METAL1, at(BASE_TAB[0], sum(BASE_LINE) / 2, BASE_TAB[1], BASE_BAR[1]), "BASE")
    drawing.add(METAL1, at(*BASE_BAR), "BASE")

    net = collector(group)
    level = COLLECTOR_BAR[1] + COLLECTOR_BAR[3]
    drawing.add(METAL1, at(COLLECTOR_RUN[0], COLLECTOR_BAR[1], COLLECTOR_RUN[1], COLLECTOR_BAR[3]), net)
    drawing.add(VIA1, square(x + JOG_X, y + level / 2, VIA_SIZE))
    track = track_y(row, net)
    reach = VIA_SIZE / 2 + VIA_ENDCAP + 0.005
    low, high = min(track, y + level / 2) - reach, max(track, y + level / 2) + reach
    drawing.add(METAL2, box(x + JOG_X - JOG_WIDTH / 2, low, x + JOG_X + JOG_WIDTH / 2, high), net)
    drawing.add(VIA2, square(x + JOG_X, track, VIA_SIZE))


def draw_rows(drawing, grid):
    last = SITES - 1
    right_edge = last * PITCH_X + PITCH_X / 2
    straps = {net: right_edge + COLLECTOR_STRAP_GAP + COLLECTOR_STRAP_PITCH * index
              for index, net in enumerate(net for net in TRACKS if net)}
    reach = VIA_SIZE / 2 + VIA_ENDCAP + 0.01

    # tie lines between rows, joined to the VSS strap
    for boundary in range(-1, SITES):
        bottom = boundary * PITCH_Y + RING_TOP[0] if boundary >= 0 else RING_BOTTOM[0]
        top = (boundary + 1) * PITCH_Y + RING_BOTTOM[1] if boundary < last else last * PITCH_Y + RING_TOP[1]
        drawing.add(METAL1, box(VSS_STRAP[0], bottom, right_edge - 0.2, top), "VSS")
        middle = (bottom + top) / 2
        for x in (VSS_STRAP[0] + 0.25, VSS_STRAP[1] - 0.25):
            drawing.add(VIA1, square(x, middle, VIA_SIZE))

    for row in range(1, last):
        # base line, joined to the BASE strap
        y = row * PITCH_Y + sum(BASE_LINE) / 2
        drawing.add(METAL1, box(BASE_STRAP[0], row * PITCH_Y + BASE_LINE[0], (last - 1) * PITCH_X + 1.0, row * PITCH_Y + BASE_LINE[1]), "BASE")
        for x in (BASE_STRAP[0] + 0.25, BASE_STRAP[1] - 0.25):
            drawing.add(VIA1, square(x, y, VIA_SIZE))

        # collector lines, each from its first device to its strap
        for net in filter(None, TRACKS):
            columns = [column for column in range(SITES) if grid[row, column] and collector(grid[row, column]) == net]
            if not columns:
                continue
            track = track_y(row, net)
            start = min(columns) * PITCH_X + JOG_X - reach
            drawing.add(METAL3, box(start, track - TRACK_WIDTH / 2, straps[net] + reach, track + TRACK_WIDTH / 2), net)
            drawing.add(VIA3, square(straps[net], track, VIA_SIZE))

    # edge straps and port labels
    low, high = -PITCH_Y / 2, last * PITCH_Y + PITCH_Y / 2
    drawing.add(METAL2, box(VSS_STRAP[0], low, VSS_STRAP[1], high), "VSS")
    drawing.add(METAL2, box(BASE_STRAP[0], PITCH_Y + BASE_LINE[0] - 0.5, BASE_STRAP[1], (last - 1) * PITCH_Y + BASE_LINE[1] + 0.5), "BASE")
    drawing.label(METAL2, "VSS", sum(VSS_STRAP) / 2, high - 1.0)
    drawing.label(METAL2, "BASE", sum(BASE_STRAP) / 2, (last - 1) * PITCH_Y + sum(BASE_LINE) / 2)
    for net, x in straps.items():
        bottom, top = track_y(1, net) - 0.4, track_y(last - 1, net) + 0.4
        drawing.add(METAL4, box(x - COLLECTOR_STRAP_WIDTH / 2, bottom, x + COLLECTOR_STRAP_WIDTH / 2, top), net)
        drawing.label(METAL4, net, x, top - 0.2)


def build(grid=None, kit_path=KIT_GDS):
    """The drawn array: (layout, top cell, {net: {layer: Region}} of the wiring and terminals)."""
    grid = grid or placement()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP_CELL)
    unit = unit_cell(layout, kit_path)
    drawing = Drawing(layout, top)
    for (row, column), group in sorted(grid.items()):
        x, y = site_origin(row, column)
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(nm(x), nm(y))))
        draw_site(drawing, grid, row, column)
    draw_rows(drawing, grid)
    return layout, top, {net: {layer: region.merged() for layer, region in layers.items()} for net, layers in drawing.nets.items()}


# MEASUREMENTS

def flat_region(top, layer):
    layout = top.layout()
    index = layout.find_layer(*layer)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


def tie_distance(top, nets, step=0.01):
    """Largest distance (um) from N+ Activ outside a well to a tie that is contacted under VSS metal."""
    activ, implant, well = (flat_region(top, layer) for layer in (ACTIV, PSD, NWELL))
    contacted = flat_region(top, CONT) & nets["VSS"][METAL1]
    ties = (activ & implant).interacting(contacted)
    n_plus = (activ - implant) - well
    if n_plus.is_empty():
        return 0.0
    low, high = 0.0, 2 * LU_B
    if not (n_plus - ties.sized(nm(high))).is_empty():
        return float("inf")
    while high - low > step:
        middle = (low + high) / 2
        if (n_plus - ties.sized(nm(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing(top, reach=2.0):
    """{(layer, rule): (limit, wide lines, smallest space beside one or None)} from the drawn metal."""
    found = {}
    for name, rules in WIDE_RULES.items():
        metal = flat_region(top, METALS[name])
        for rule, width, run, limit in rules:
            wide = metal.sized(-nm(width / 2 + 0.0005)).sized(nm(width / 2 + 0.0005)) & metal
            if wide.is_empty():
                found[name, rule] = (limit, 0, None)
                continue
            pairs = metal.space_check(nm(reach), False, db.Metrics.Projection, None, nm(run))
            smallest = min((pair.distance() for pair in pairs.interacting(wide).each()), default=None)
            found[name, rule] = (limit, wide.count(), smallest / 1000 if smallest is not None else None)
    return found


def wire_capacitance(nets):
    """{net: farads}, the drawn wiring to substrate and to the other nets on the same metal."""
    total = {}
    for net, layers in nets.items():
        farads = 0.0
        for layer, region in layers.items():
            area, fringe, sidewall, offset = WIRE_CAPACITANCE[layer]
            farads += (region.area() / 1e6 * area + region.perimeter() / 1e3 * fringe) * 1e-18
            others = sum((other[layer] for name, other in nets.items() if name != net and layer in other), db.Region())
            if others.is_empty():
                continue
            pairs = region.separation_check(others, nm(COUPLING_REACH), False, db.Metrics.Projection)
            for pair in pairs.each():
                run = min(pair.first.length(), pair.second.length()) / 1000
                farads += sidewall * run / (pair.distance() / 1000 + offset) * 1e-18
        total[net] = farads
    return total


def report(grid, top, nets):
    lines = []
    distance = tie_distance(top, nets)
    lines.append(f"tie distance, largest     {distance:6.2f} um   (LU.b at most {LU_B:g} um)")
    for (name, rule), (limit, count, smallest) in wide_spacing(top).items():
        shown = f"{smallest:6.3f} um" if smallest is not None else "   none  "
        lines.append(f"{rule:7s} {name:9s} {count:5d} wide  smallest space beside {shown}  (at least {limit:g} um)")
    lines.append("net      wire estimate (fF)")
    for net, farads in sorted(wire_capacitance(nets).items()):
        lines.append(f"{net:8s} {farads * 1e15:9.1f}")
    lines.append("group  devices  centroid x, y (um)   mean square radius (um2)")
    for group, (count, x, y, second) in sorted(moments(grid).items(), key=lambda item: list(GROUPS).index(item[0])):
        lines.append(f"{group:5s} {count:8d}   {x:+9.4f} {y:+9.4f}   {second:10.1f}")
    lines.append(f"groups off centre: {', '.join(off_centre(grid)) or 'none'}")
    counts = Counter(group for group in grid.values())
    lines.append(f"sites {len(grid)}, devices {sum(counts.values()) - counts[DUMMY]}, dummies {counts[DUMMY]}")
    extent = top.dbbox()
    lines.append(f"extent {extent.width():.2f} x {extent.height():.2f} um, {extent.area() / 1e6:.4f} mm2")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    grid = placement()
    layout, top, nets = build(grid)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.output))
    print("\n".join(report(grid, top, nets)))


if __name__ == "__main__":
    main()
