import os
import sys
from collections import defaultdict

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# DEVICE SIZES
# As in circuit/lna.sp, in um. Both input plates of a side take the cin entry.
SIZE = {
    "cin":    dict(w=71, l=71),
    "mcg":    dict(w=112, l=0.13, ng=56),
    "rb":     dict(w=2, l=2.5),
    "rl":     dict(w=2, l=4.75),
    "cc":     dict(w=70, l=70),
    "cn":     dict(w=1.15, l=1.15),
    "mrep":   dict(w=1.75, l=0.13, ng=1),
    "rrep":   dict(w=1, l=83.6),
    "rg":     dict(w=0.5, l=38),
    "cac":    dict(w=44, l=44),
    "minv":   dict(w=64, l=0.13, ng=4),
    "mipv":   dict(w=48, l=0.13, ng=8),
    "rf":     dict(w=0.5, l=120),
    "mwell":  dict(w=1, l=0.13, ng=1),
    "mwsink": dict(w=0.3, l=4, ng=1),
    "menp":   dict(w=1, l=0.13, ng=1),
    "menn":   dict(w=0.5, l=0.13, ng=1),
    "mpd":    dict(w=1, l=0.13, ng=1),
    "mfoot":  dict(w=96, l=0.13, ng=48),
}

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna.gds"

COLUMN_GAP = 1.0    # between the PCells of a row
CENTRE_GAP = 3.0    # keeps the supply spine and the channel crossings clear of the devices
CHANNEL = 4.2       # between the two drain tracks of a channel, which swing in antiphase
REACH = 0.35        # from the active to its drain track, the least that clears the source strips
BUS_PITCH = 0.9
INPUT_GAP = 2.5     # between the inverter input buses of the two sides
PLATE_GAP = 3.0
RES_SPACE = 0.9
SEGMENT = 30        # longest resistor segment

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna")
LAYER = {name: layout.layer(*number) for name, number in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}.items()}
PIN = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# DRAWING PRIMITIVES
def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.3f}u"


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, mirror=False, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, db.DVector(snap(x), snap(y)))))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def vertical(layer, x, y1, y2, width=0.2):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(layer, y, x1, x2, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*PIN[layer])).insert(db.DText(text, snap(x), snap(y)))


def extent(cell, layer):
    return db.Region(cell.begin_shapes_rec(LAYER[layer])).merged()


def centres(region):
    return sorted(polygon.bbox().center().x * layout.dbu for polygon in region.each())


def via(x, y, bottom, upper, size=1, turned=False):
    """A via stack; turned puts the long side of a single via's pads along y, to sit on a 0.16 um strip."""
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=size, vn_rows=size), x, y,
          rotation=1 if turned else 0)
    if bottom in METALS:
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)   # a landing pad alone is under M2.d


# BUSES
# Each connection onto a bus registers its x, and the bus is drawn across all of them at the end.
buses = defaultdict(list)


def tap(y, x, bottom="Metal2", upper=None, size=1, layer="Metal2"):
    buses[layer, snap(y)].append(x)
    if upper:
        via(x, y, bottom, upper, 2 if upper == "TopMetal1" else size)


def riser(x, y1, y2, end1="Metal2", end2="Metal2", layer="Metal3"):
    """A vertical wire from (x, y1) to (x, y2), with a via down or up to the layer named at each end."""
    vertical(layer, x, y1, y2)
    for y, end in ((y1, end1), (y2, end2)):
        if end == "Metal2" and layer == "Metal3":
            tap(y, x, "Metal2", "Metal3")
        elif end in METALS and METALS.index(end) < METALS.index(layer):
            via(x, y, end, layer)
        elif end in METALS and METALS.index(end) > METALS.index(layer):
            via(x, y, layer, end, 2 if end == "TopMetal1" else 1)


# SIGNAL ROWS
# A row holds one PCell per column, each owned by one side, and a two-finger dummy at each end.
# The drains run straight to a channel track beside the row. Each column joins its gates with a
# Metal1 strap just outside the active and its sources with Metal2 stubs to a strap beyond it,
# and one link from each strap reaches that net's Metal3 bus. No source or gate wire runs beside
# a drain strip, and the links sit on the side of the column that faces the centre line.
def row(kind, finger, length, count, sides, columns, y0, flip, track, bus, nets, tie=None):
    cell = pcell(kind, w=um(finger * count), l=um(length), ng=str(count))
    width = extent(cell, "Activ").bbox().width() * layout.dbu
    strips, poly = centres(extent(cell, "Metal1")), centres(extent(cell, "GatPoly"))
    sign = -1 if flip else 1

    def y(local):
        return y0 + sign * local

    def link(x, y_start, net):
        level, layer = bus[net]
        vertical("Metal2", x, y_start, level)
        if layer == "Metal3":
            tap(level, x, "Metal2", "Metal3", layer="Metal3")
        else:
            via(x, level, "Metal1", "Metal2")

    for side, centre in zip(sides, columns):
        x0 = centre - width / 2
        place(cell, x0, y0, mirror=flip)
        xs = [x0 + strip for strip in strips]
        net = nets(side)

        for x in xs[1::2]:
            vertical("Metal1", x, y(finger), track, 0.16)
            via(x, track, "Metal1", "Metal2", turned=True)

        for unit in range(count // 2):
            box("GatPoly", x0 + poly[2 * unit] - length / 2, y(-0.5), x0 + poly[2 * unit + 1] + length / 2, y(-0.18))
            via(xs[2 * unit + 1], y(-0.34), "GatPoly", "Metal1")
        left_half = centre < 0
        gate_x = xs[-1] + 0.65 if left_half else xs[0] - 0.65
        horizontal("Metal1", y(-0.34), min(xs[1], gate_x) - 0.15, max(xs[-2], gate_x) + 0.15)
        via(gate_x, y(-0.34), "Metal1", "Metal2", turned=True)
        link(gate_x, y(-0.34), net["gate"])

        for x in xs[0::2]:
            via(x, y(0.3), "Metal1", "Metal2", turned=True)
            vertical("Metal2", x, y(0.3), y(-1.0))
        horizontal("Metal2", y(-1.0), xs[0] - 0.1, xs[-1] + 0.1)
        link(xs[0] if left_half else xs[-1], y(-1.0), net["source"])

    if tie is None:
        return []
    dummy = pcell(kind, w=um(2 * finger), l=um(length), ng="2")
    dummy_width = extent(dummy, "Activ").bbox().width() * layout.dbu
    dummy_strips, dummy_poly = centres(extent(dummy, "Metal1")), centres(extent(dummy, "GatPoly"))
    tie_y, tie_layer = tie
    outer_strips = []
    for x0 in (columns[0] - width / 2 - COLUMN_GAP - dummy_width, columns[-1] + width / 2 + COLUMN_GAP):
        place(dummy, x0, y0, mirror=flip)
        xs = [x0 + strip for strip in dummy_strips]
        box("GatPoly", x0 + dummy_poly[0] - length / 2, y(-0.5), x0 + dummy_poly[1] + length / 2, y(-0.18))
        via(xs[1], y(-0.34), "GatPoly", "Metal1")
        for x in xs:
            vertical("Metal1", x, y(0), y(-0.34), 0.16)
        horizontal("Metal1", y(-0.34), xs[0] - 0.08, xs[2] + 0.08)
        outer = xs[0] if x0 < 0 else xs[2]
        outer_strips.append(outer)
        vertical("Metal1", outer, y(-0.34), tie_y, 0.16)
        if tie_layer != "Metal1":
            via(outer, tie_y, "Metal1", tie_layer)
            tap(tie_y, outer, layer=tie_layer)
    return outer_strips


def channel(low_sides, high_sides, columns, width, low, high, exits):
    """Drain tracks between two facing rows: the low track takes the lower row's drains and the
    high track the upper row's, column by column. Neighbouring columns swap sides, so the two nets
    cross once at every boundary. One of them makes the whole jog in Metal3, because Metal2
    beside Metal2 would couple the two sides. Side p leaves to the left and side n to the right."""
    middle = (low + high) / 2
    spans = {(column, level): [centre - width / 2, centre + width / 2]
             for column, centre in enumerate(columns) for level in (low, high)}
    for column in range(len(columns) - 1):
        x = (columns[column] + columns[column + 1]) / 2
        spans[column, low][1], spans[column, high][1] = x - 0.55, x + 0.1
        spans[column + 1, low][0], spans[column + 1, high][0] = x - 0.1, x + 0.55
        vertical("Metal2", x, low, high)
        via(x - 0.7, low, "Metal2", "Metal3")
        via(x + 0.7, high, "Metal2", "Metal3")
        vertical("Metal3", x - 0.7, low, middle)
        vertical("Metal3", x + 0.7, middle, high)
        horizontal("Metal3", middle, x - 0.8, x + 0.8, 0.2)
    last = len(columns) - 1
    for level, sides in ((low, low_sides), (high, high_sides)):
        if sides[0] == "p":
            spans[0, level][0] = exits[0]
        if sides[-1] == "n":
            spans[last, level][1] = exits[1]
        for column in range(len(columns)):
            horizontal("Metal2", level, *spans[column, level])


# SMALL DEVICES
def mos(kind, finger, length, gates, diffusions, x0, y0, tracks, flip=False, direct=None, gate_tracks=None):
    """One PCell with a net for each finger's gate and each diffusion. The gate contacts lie below
    the active (above if flipped), and each diffusion runs up or down to its Metal2 track, or in
    Metal1 to a tie strip named in direct. A gate named 'tie' is joined to its outer diffusion."""
    cell = pcell(kind, w=um(finger * len(gates)), l=um(length), ng=str(len(gates)))
    gate_tracks = gate_tracks or tracks
    direct = direct or {}
    strips, poly = centres(extent(cell, "Metal1")), centres(extent(cell, "GatPoly"))
    sign = -1 if flip else 1
    place(cell, x0, y0, mirror=flip)

    def y(local):
        return y0 + sign * local

    for x, net in zip(strips, diffusions):
        end = direct.get(net, tracks.get(net))
        vertical("Metal1", x0 + x, y(finger) if sign * (end - y0) > 0 else y(0), end, 0.16)
        if net not in direct:
            tap(end, x0 + x, "Metal1", "Metal2")

    for index, net in enumerate(gates):
        x = x0 + poly[index]
        box("GatPoly", x - length / 2, y(-0.35), x + length / 2, y(-0.18))
        via(x, y(-0.34), "GatPoly", "Metal1")
        if net == "tie":
            outer, neighbour = (x0 + strips[i] for i in ((0, 1) if index == 0 else (-1, -2)))
            box("Metal1", min(outer, neighbour) - 0.08, y(-0.42), max(outer, neighbour) + 0.08, y(-0.26))
            vertical("Metal1", outer, y(-0.42), y(0), 0.16)
        else:
            vertical("Metal1", x, y(-0.34), gate_tracks[net], 0.16)
            tap(gate_tracks[net], x, "Metal1", "Metal2")
    return cell


def tie_strip(kind, x1, x2, y):
    """A horizontal substrate or well tie, 1 um high, from x1 to x2 at bottom y."""
    place(pcell(kind, w="1u", l=um(x2 - x1)), x2, y, rotation=1)


def fingers(name, columns):
    size = SIZE[name]
    per_column = size["ng"] // columns
    if size["ng"] % (2 * columns):
        sys.exit(f"lna.py: {name} needs ng in pairs for each of its {columns} columns")
    return round(size["w"] / size["ng"], 2), size["l"], per_column


def active_width(kind, finger, length, count):
    cell = pcell(kind, w=um(finger * count), l=um(length), ng=str(count))
    return extent(cell, "Activ").bbox().width() * layout.dbu


# RESISTORS
def resistor(w, length, x, y, direction="up"):
    """One rppd body starting at (x, y) and running up, down, left or right, w wide across it.
    Returns the centres of the head at its start and of the head at its far end."""
    length = snap(length)
    cell = pcell("rppd", w=um(w), l=um(length), b="0")
    if direction == "up":
        place(cell, x, y)
        return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)
    if direction == "down":
        place(cell, x + w, y, rotation=2)
        return (x + w / 2, y + 0.28), (x + w / 2, y - length - 0.28)
    if direction == "left":
        place(cell, x, y, rotation=1)
        return (x + 0.28, y + w / 2), (x - length - 0.28, y + w / 2)
    place(cell, x, y + w, rotation=3)
    return (x - 0.28, y + w / 2), (x + length + 0.28, y + w / 2)


def segments(length):
    """As few as keep each segment within SEGMENT, and an even count once folded."""
    count = int(-(-length // SEGMENT))
    return count + count % 2 if count > 1 else 1


def serpentine(w, length, x, y, direction="up"):
    """Segments in series side by side, stepping right (or up, for left and right runs).
    Returns the two end heads."""
    count = segments(length)
    step = w + RES_SPACE
    across = direction in ("up", "down")
    heads = [resistor(w, length / count, x + index * step if across else x, y if across else y + index * step,
                      direction) for index in range(count)]
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        (x1, y1), (x2, y2) = heads[index][end], heads[index + 1][end]
        box("Metal1", x1 - 0.15 * (not across), y1 - 0.15 * across, x2 + 0.15 * (not across), y2 + 0.15 * across)
    return heads[0][0], heads[-1][0 if count % 2 == 0 else 1]


# MIM PLATES
def mim(size, x, y):
    """A plate whose Metal5 spans x..x + size and y..y + size; returns its TopMetal1 box."""
    cell = pcell("cmim", w=um(size - 1.2), l=um(size - 1.2))
    place(cell, x + 0.6, y + 0.6)
    return extent(cell, "TopMetal1").bbox().to_dtype(layout.dbu).moved(db.DVector(snap(x + 0.6), snap(y + 0.6)))


# FLOOR PLAN
# Centre line x = 0, side p on the left. The cross-coupling plates lie at the bottom on either side
# of the bias column, the input plates in the outer columns. Above the bias column come the
# common-gate pair, then the inverters, each as two facing rows around their drain channel, with
# the coupling plates to the sides. Every plate reaches its nets at its inner edge.
cg_finger, cg_length, cg_count = fingers("mcg", 4)
n_finger, n_length, n_count = fingers("minv", 2)
p_finger, p_length, p_count = fingers("mipv", 2)
foot_finger, foot_length, foot_count = fingers("mfoot", 2)
cin, cc, cac, cn = (SIZE[name]["w"] + 1.2 for name in ("cin", "cc", "cac", "cn"))

column = max(active_width("nmos", cg_finger, cg_length, cg_count),
             active_width("nmos", n_finger, n_length, n_count),
             active_width("pmos", p_finger, p_length, p_count))
inner_column = CENTRE_GAP / 2 + column / 2
outer_column = inner_column + column + COLUMN_GAP
columns = [-outer_column, -inner_column, inner_column, outer_column]
row_half = outer_column + column / 2 + COLUMN_GAP + active_width("nmos", n_finger, n_length, 2)
foot_width = active_width("nmos", foot_finger, foot_length, foot_count)
foot_columns = [-(CENTRE_GAP + foot_width) / 2, (CENTRE_GAP + foot_width) / 2]

# Interdigitated as a checkerboard: each row alternates sides, the facing row is the opposite.
LOWER, UPPER = ["p", "n", "p", "n"], ["n", "p", "n", "p"]

bias_half = 9.0
cc_inner = bias_half + 1.5
cin_inner = cc_inner + cc + PLATE_GAP
x_drn = row_half + 1.0          # drain stack up to the coupling plate
x_src = x_drn + 2.2             # source link down to the cross-coupling plate
x_gate = x_src + 1.0            # gate link down to the other cross-coupling plate
x_cac = x_gate + 2.5            # inner edge of the coupling plate
x_inv = row_half + 1.2          # inverter input link
x_rf = x_cac - 2.5              # feedback resistor heads

# Common-gate pair: bus order reversed between the rows, so each side has one inner and one outer bus.
y_ptap_low = cc + 1.6
low, high = {}, {}
y = y_ptap_low + 1.9
for net in ("src_n", "gate_p", "gate_n", "src_p"):
    low[net], y = (y, "Metal3"), y + BUS_PITCH
y_cg_low = y - BUS_PITCH + 1.9
y_drn_low = y_cg_low + cg_finger + REACH
y_drn_high = y_drn_low + CHANNEL
y_cg_high = y_drn_high + REACH + cg_finger
y = y_cg_high + 1.9
for net in ("src_n", "gate_p", "gate_n", "src_p"):
    high[net], y = (y, "Metal3"), y + BUS_PITCH
y_ptap_high = y - BUS_PITCH + 0.9

# Inverters: PMOS below in their own well, NMOS above, then the footer.
y_nwell = y_ptap_high + 2.2
y_ntap = y_nwell + 0.6
# The source bus is the inner one, and the two input buses keep INPUT_GAP apart.
y = y_ntap + 1.9
pmos_bus = {"inv_n": (y, "Metal3"), "inv_p": (y + INPUT_GAP, "Metal3"), "vdd": (y + INPUT_GAP + 2.0, "Metal3")}
y_pmos = pmos_bus["vdd"][0] + 1.9
y_out_low = y_pmos + p_finger + REACH
y_out_high = y_out_low + CHANNEL
y_nmos = y_out_high + REACH + n_finger
y = y_nmos + 1.9
nmos_bus = {"foot": (y, "Metal3"), "inv_n": (y + 2.0, "Metal3"), "inv_p": (y + 2.0 + INPUT_GAP, "Metal3")}
y_foot = nmos_bus["inv_p"][0] + 0.9
y_footer = y_foot + REACH + foot_finger
y_ptap_top = y_footer + 2.8
foot_bus = {"en": (y_footer + 1.9, "Metal3"), "vss": (y_ptap_top + 0.5, "Metal1")}
y_cac = cc + 2 * PLATE_GAP

# COMMON-GATE PAIR
row("nmos", cg_finger, cg_length, cg_count, LOWER, columns, y_cg_low, False, y_drn_low, low,
    lambda side: dict(gate=f"gate_{side}", source=f"src_{side}"), tie=(y_ptap_low + 0.5, "Metal1"))
row("nmos", cg_finger, cg_length, cg_count, UPPER, columns, y_cg_high, True, y_drn_high, high,
    lambda side: dict(gate=f"gate_{side}", source=f"src_{side}"), tie=(y_ptap_high + 0.5, "Metal1"))
channel(LOWER, UPPER, columns, column, y_drn_low, y_drn_high, (-x_drn, x_drn))
tie_strip("ptap1", -row_half, row_half, y_ptap_low)
tie_strip("ptap1", -row_half, row_half, y_ptap_high)

# INVERTERS AND FOOTER
row("pmos", p_finger, p_length, p_count, LOWER, columns, y_pmos, False, y_out_low, pmos_bus,
    lambda side: dict(gate=f"inv_{side}", source="vdd"), tie=(pmos_bus["vdd"][0], "Metal3"))
nmos_dummies = row("nmos", n_finger, n_length, n_count, UPPER, columns, y_nmos, True, y_out_high, nmos_bus,
                   lambda side: dict(gate=f"inv_{side}", source="foot"), tie=(y_ptap_top + 0.5, "Metal1"))
channel(LOWER, UPPER, columns, column, y_out_low, y_out_high, (-x_rf, x_rf))
# Substrate tie along the middle of the channel: without it the lower half of the 16 um NMOS
# fingers lies over 20 um from the ties above the footer and below the well (LU.b, each part);
# with it every part of the LNA is within 15.2 um of a tie. It is 1 um high like the other
# strips, and centred so that its Metal1 keeps 1.5 um from the drain tracks' via pads and its
# active 1.55 um from the PMOS well (NW.f asks 0.24 um). It spans the row, as the strips of the
# common-gate pair do. The outer strips of the NMOS dummies join it to the footer's tie strip.
y_ptap_channel = (y_out_low + y_out_high) / 2 - 0.5
tie_strip("ptap1", -row_half, row_half, y_ptap_channel)
for x in nmos_dummies:
    vertical("Metal1", x, y_ptap_channel + 0.5, y_nmos - n_finger, 0.16)
row("nmos", foot_finger, foot_length, foot_count, ["f", "f"], foot_columns, y_footer, True, y_foot, foot_bus,
    lambda side: dict(gate="en", source="vss"))
# The footer's drains reach the NMOS source bus past the row ends, so each link crosses one input bus.
x_foot = outer_column + column / 2 + COLUMN_GAP / 2 + 0.05
horizontal("Metal2", y_foot, -x_foot - 0.1, x_foot + 0.1)
for x in (-x_foot, x_foot):
    vertical("Metal2", x, y_foot, nmos_bus["foot"][0])
    tap(nmos_bus["foot"][0], x, "Metal2", "Metal3", layer="Metal3")
tie_strip("ntap1", -row_half, row_half, y_ntap)
box("NWell", -row_half - 0.6, y_nwell, row_half + 0.6, y_pmos + p_finger + 0.4)
tie_strip("ptap1", -row_half, row_half, y_ptap_top)

# PLATES AND THE LINKS AT THE ROW ENDS
# Each cmim's top plate (TopMetal1) is its first terminal in the schematic: the input plates put
# rf on Metal5, the cross-coupling plates the source, the coupling plates the inverter input.
rf = SIZE["rf"]
for sign, side, other in ((-1, "p", "n"), (1, "n", "p")):
    def at(x):
        return sign * x

    def inward(edge):
        return edge + sign

    # cross-coupling plate: the other side's gate over this side's source
    plate = mim(cc, -cc_inner - cc if sign < 0 else cc_inner, 0)
    vertical("Metal4", at(x_src), cc - 1.0, high[f"src_{side}"][0])
    for level in (low[f"src_{side}"][0], high[f"src_{side}"][0]):
        tap(level, at(x_src), "Metal3", "Metal4", layer="Metal3")
    via(at(x_src), cc - 1.0, "Metal4", "Metal5")
    vertical("Metal4", at(x_gate), cc + 1.0, high[f"gate_{other}"][0])
    for level in (low[f"gate_{other}"][0], high[f"gate_{other}"][0]):
        tap(level, at(x_gate), "Metal3", "Metal4", layer="Metal3")
    via(at(x_gate), cc + 1.0, "Metal4", "TopMetal1", 2)
    box("TopMetal1", at(x_gate) - 0.82, plate.top - 1, at(x_gate) + 0.82, cc + 1.0)

    # input plates, joined on both layers, fed with the source through the cross-coupling Metal5
    x = -cin_inner - cin if sign < 0 else cin_inner
    lower, upper = mim(cin, x, 0), mim(cin, x, cin + PLATE_GAP)
    box("Metal5", x, cin - 1, x + cin, cin + PLATE_GAP + 1)
    box("TopMetal1", lower.left, lower.top - 1, lower.right, upper.bottom + 1)
    label("Metal5", x + cin / 2, cin + PLATE_GAP / 2, f"rf_{side}")
    x_bridge = at(cc_inner + cc + 1.7)
    box("Metal5", at(cc_inner + cc - 1), cc / 2 - 1, x_bridge + sign * 0.31, cc / 2 + 1)
    via(x_bridge, cc / 2, "Metal5", "TopMetal1", 2)
    box("TopMetal1", x_bridge, cc / 2 - 0.82, inward(lower.right if sign < 0 else lower.left), cc / 2 + 0.82)

    # coupling plate: the drain over the inverter input, reached by one stack from the channel end
    coupling = mim(cac, -x_cac - cac if sign < 0 else x_cac, y_cac)
    via(at(x_drn), y_drn_low, "Metal2", "TopMetal1", 2)
    box("TopMetal1", at(x_drn) - sign * 0.82, y_drn_low - 0.82,
        inward(coupling.right if sign < 0 else coupling.left), y_drn_low + 0.82)

    # neutralising plate: the other side's gate over this drain, just above the drain stack
    y_cn = y_drn_low + 3.4
    mim(cn, at(x_drn) - cn / 2, y_cn - cn / 2)
    vertical("Metal5", at(x_drn), y_drn_low, y_cn, 0.6)
    via(at(x_gate), y_cn, "Metal4", "TopMetal1", 2)
    box("TopMetal1", at(x_gate), y_cn - 0.82, at(x_drn - 0.7), y_cn + 0.82)

    # inverter input: one link between its two buses, then the feedback resistor and the plate
    level = pmos_bus[f"inv_{side}"][0]
    vertical("Metal4", at(x_inv), level, nmos_bus[f"inv_{side}"][0])
    for bus_level in (level, nmos_bus[f"inv_{side}"][0]):
        tap(bus_level, at(x_inv), "Metal3", "Metal4", layer="Metal3")
    rise = (segments(rf["l"]) - 1) * (rf["w"] + RES_SPACE)
    inv_head, out_head = serpentine(rf["w"], rf["l"], at(x_rf + 0.28), y_out_low - rise - rf["w"] / 2,
                                    "left" if sign < 0 else "right")
    via(out_head[0], out_head[1], "Metal1", "Metal2", turned=True)
    vertical("Metal1", inv_head[0], inv_head[1], level, 0.3)
    via(inv_head[0], level, "Metal1", "Metal5")
    tap(level, inv_head[0], layer="Metal3")
    horizontal("Metal5", level, inv_head[0], inward(at(x_cac)), 0.6)
    label("Metal2", at(row_half + 0.3), y_out_low, f"out_{side}")

# LOAD RESISTORS
# Side by side in the middle of the drain channel, their vdd heads toward the centre line.
rl = SIZE["rl"]
y_mid = (y_drn_low + y_drn_high) / 2
x_rl = 1.6
for sign in (-1, 1):
    vdd_head, drn_head = resistor(rl["w"], rl["l"], sign * (x_rl + 0.28), y_mid - rl["w"] / 2,
                                  "left" if sign < 0 else "right")
    via(vdd_head[0], y_mid, "Metal1", "Metal5")
    via(drn_head[0], y_mid, "Metal1", "Metal2", turned=True)
    vertical("Metal2", drn_head[0], y_mid, y_drn_high)
horizontal("Metal5", y_mid, -x_rl, x_rl, 0.6)

# BIAS COLUMN
# Between the cross-coupling plates: source and gate resistors at the top, below the buses they
# serve, then the replica resistor, and the bias, enable and well-bias devices at the bottom.
rb, rg, rrep = (SIZE[name] for name in ("rb", "rg", "rrep"))
y_column_tie = cc - 7.6
ib_heads = []
tie_strip("ptap1", -5.5, 5.5, y_column_tie)
for sign, side in ((-1, "p"), (1, "n")):
    vss_head, src_head = resistor(rb["w"], rb["l"], -4.6 if sign < 0 else 2.6, y_column_tie + 2.6)
    vertical("Metal1", vss_head[0], y_column_tie + 0.5, vss_head[1], 0.3)
    via(*src_head, "Metal1", "Metal2")
    vertical("Metal2", src_head[0], src_head[1], low[f"src_{side}"][0])
    tap(low[f"src_{side}"][0], src_head[0], "Metal2", "Metal3", layer="Metal3")

    gate_head, ib_head = resistor(rg["w"], rg["l"], -7.0 if sign < 0 else 6.5, src_head[1] - 0.28, "down")
    ib_heads.append(ib_head)
    via(*gate_head, "Metal1", "Metal2")
    vertical("Metal2", gate_head[0], gate_head[1], low[f"gate_{side}"][0])
    tap(low[f"gate_{side}"][0], gate_head[0], "Metal2", "Metal3", layer="Metal3")

y_rrep = 37.5
rep_head, rrep_vss = serpentine(rrep["w"], rrep["l"], -3.35, y_rrep, "up")
tie_strip("ptap1", 1.5, 5.0, y_rrep - 2.9)
vertical("Metal1", rrep_vss[0], y_rrep - 2.4, rrep_vss[1], 0.3)

y_block = 14.0
tie_strip("ptap1", -8.5, 8.5, y_block)
y_active = y_block + 4.4
below = {"rep_source": y_block + 1.9, "en_b": y_block + 2.8, "ib": y_block + 3.7}
above = {"en": y_active + 2.5, "en_b": y_active + 3.4}
for name, x, gates, diffusions in (("mrep", -5.3, ["tie"], ["ib", "rep_source"]),
                                   ("mpd", -3.8, ["en_b"], ["vss", "ib"]),
                                   ("menn", -1.8, ["en"], ["vss", "en_b"])):
    size = SIZE[name]
    mos("nmos", size["w"], size["l"], gates, diffusions, x, y_active + size["w"], below,
        flip=True, direct={"vss": y_block + 0.5}, gate_tracks=above)
y_menp = above["en_b"] + 1.4
beside = {"en": above["en"], "vdd": y_menp + 1.7, "en_b": y_menp + 2.6, "nwell": y_menp + 3.5}
mos("pmos", SIZE["menp"]["w"], SIZE["menp"]["l"], ["en"], ["vdd", "en_b"], 0.8, y_menp, beside)
mos("pmos", SIZE["mwell"]["w"], SIZE["mwell"]["l"], ["tie"], ["nwell", "vdd"], 2.6, y_menp, beside)
tie_strip("ntap1", -0.5, 5.5, y_menp + 4.2)
box("NWell", -1.0, y_menp - 0.6, 6.0, y_menp + 5.44)
riser(4.5, below["en_b"], beside["en_b"])
tap(above["en_b"], 4.5, "Metal2", "Metal3")
riser(5.0, beside["vdd"], y_menp + 4.7, end2="Metal1")
riser(rep_head[0], below["rep_source"], rep_head[1], end2="Metal1")

# The well sink is long, so it lies across the bottom of the column.
y_sink = y_block - 4.0
sink = SIZE["mwsink"]
mos("nmos", sink["w"], sink["l"], ["ib"], ["nwell", "vss"], -8.3, y_sink, {"nwell": y_sink + 1.4},
    direct={"vss": y_block + 0.5}, gate_tracks={"ib": y_sink - 1.2})
for x, y in ib_heads:
    riser(x, below["ib"], y, end2="Metal1")
riser(ib_heads[0][0], y_sink - 1.2, below["ib"])

# GROUND TIES
# Every tie strip is joined to the others in metal: up the right edge of the bias column, along
# the outer strip of the common-gate dummies, and in Metal4 from there to the footer's strip.
riser(8.0, y_block + 0.5, y_ptap_low + 0.5, end1="Metal1", end2="Metal1")
for x, level in ((5.0, y_column_tie + 0.5), (4.5, y_rrep - 2.4)):
    via(x, level, "Metal1", "Metal2")
    horizontal("Metal2", level, x, 8.0)
    via(8.0, level, "Metal2", "Metal3")
dummy_strip = outer_column + column / 2 + COLUMN_GAP + active_width("nmos", cg_finger, cg_length, 2) - 0.15
inverter_strip = outer_column + column / 2 + COLUMN_GAP + active_width("nmos", n_finger, n_length, 2) - 0.15
for sign in (-1, 1):
    vertical("Metal1", sign * dummy_strip, y_ptap_low + 0.5, y_ptap_high + 0.5, 0.16)
    riser(sign * inverter_strip, y_ptap_high + 0.5, y_ptap_top + 0.5, end1="Metal1", end2="Metal1", layer="Metal4")

# SUPPLY SPINE
# Quiet nets run along the centre line over the devices: vdd in Metal5 from the PMOS source bus
# to the load resistors and the bias column, en and nwell in Metal4 from the bias column to the
# footer and to the inverters' well tie.
x_en, x_nwell = -0.6, 0.6
vertical("Metal5", 0, beside["vdd"], pmos_bus["vdd"][0], 0.6)
via(0, beside["vdd"], "Metal2", "Metal5")
tap(beside["vdd"], 0)
via(0, pmos_bus["vdd"][0], "Metal3", "Metal5")
tap(pmos_bus["vdd"][0], 0, layer="Metal3")
vertical("Metal4", x_en, above["en"], foot_bus["en"][0])
via(x_en, above["en"], "Metal2", "Metal4")
tap(above["en"], x_en)
via(x_en, foot_bus["en"][0], "Metal3", "Metal4")
tap(foot_bus["en"][0], x_en, layer="Metal3")
vertical("Metal4", x_nwell, y_sink + 1.4, y_ntap + 0.5)
for level in (y_sink + 1.4, beside["nwell"]):
    via(x_nwell, level, "Metal2", "Metal4")
    tap(level, x_nwell)
via(x_nwell, y_ntap + 0.5, "Metal1", "Metal4")

# PORTS AND BUS METAL
label("Metal2", x_en, above["en"], "en")
label("Metal2", -2.5, below["ib"], "ib")
label("Metal3", 2.5, pmos_bus["vdd"][0], "vdd")
label("Metal1", 0, y_ptap_low + 0.5, "vss")
WIDE = {pmos_bus["vdd"], nmos_bus["foot"]}
for (layer, y), xs in buses.items():
    horizontal(layer, y, min(xs) - 0.3, max(xs) + 0.3, 0.4 if (y, layer) in WIDE else 0.3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
