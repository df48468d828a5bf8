# DAC core layout

import os
import sys

KIT = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_core.gds"

# Unit sizes
PMOS_UNIT = {"w": "14u", "l": "7u", "ng": 1}
PMOS_CASCODE = {"w": "4u", "l": "0.7u", "ng": 1}
PMOS_SWITCH = {"w": "1u", "l": "0.4u", "ng": 1}
COPY_CASCODE = {"w": "64u", "l": "0.7u", "ng": 4}
NMOS_UNIT = {"w": "12u", "l": "20u", "ng": 1}
NMOS_CASCODE = {"w": "4u", "l": "0.7u", "ng": 1}
MASTER_CASCODE = {"w": "64u", "l": "0.7u", "ng": 4}
RANGE_UNIT = {"w": "1.5u", "l": "8u", "ng": 1}
RANGE_CASCODE = {"w": "4u", "l": "1u", "ng": 1}

# Range mirror units for each branch
RANGE_BRANCHES = {"R": ("RS", "RG", "IREF"), "0": ("S0", "IM", "C0"),
                  "1": ("S1", "IM", "C1"), "2": ("S2", "IM", "C2")}
RANGE_COUNTS = {"R": 2, "0": 4, "1": 8, "2": 16}

# Drawing rules (um)
GAP = 0.6            # activ to activ inside a row
PITCH = 0.6          # Metal2 tracks and Metal3 columns
WIRE = 0.3           # track and column width
VIA = 0.19
PAD = 0.29           # Metal1 under Via1
TAP = 1.0            # tap Activ height
ROW_SPACE = 1.2

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

PORTS = (["VDDA", "VSS", "EL", "IREF", "RG", "C0", "C1", "C2", "IM", "GP", "GN", "VCP", "VCN"]
         + ["TH%d" % i for i in range(31)] + ["THB%d" % i for i in range(31)])

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dac_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, VIA)
    square(METAL1, x, y, PAD)


# Kit devices, one variant for each size
variants = {}


def device(kind, size):
    key = (kind, size["w"], size["l"], size["ng"])
    if key not in variants:
        cell = layout.create_cell("pmosHV" if kind == "p" else "nmosHV", "SG13_dev",
                                  {"w": size["w"], "l": size["l"], "ng": str(size["ng"])})

        def shapes(layer):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
        strips = [(b.center().x, b.top) for b in shapes(METAL1)]
        gates = [b.center().x for b in shapes(POLY)]
        variants[key] = (cell, activ.width(), activ.height(), strips, gates)
    return variants[key]


# Rows: devices side by side, gate tracks below and source/drain tracks above
tracks = {}          # net -> list of [y, x_left, x_right]
rows = []            # (kind, x1, y1, x2, y2) of each row's Activ


def track(net, y, x):
    tracks.setdefault(net, [])
    for item in tracks[net]:
        if abs(item[0] - y) < 1e-6:
            item[1] = min(item[1], x)
            item[2] = max(item[2], x)
            return
    tracks[net].append([y, x, x])


def draw_row(kind, devices, y0, x0=0.0):
    """Place (size, source, gate, drain) devices from x0; return the top of the row."""
    gate_nets, strip_nets = [], []
    for size, source, gate, drain in devices:
        if gate not in gate_nets:
            gate_nets.append(gate)
        for net in (source, drain):
            if net not in strip_nets:
                strip_nets.append(net)

    # Place tracks and Activ
    lowest = y0 + WIRE / 2
    gate_y = {net: lowest + PITCH * (len(gate_nets) - 1 - i) for i, net in enumerate(gate_nets)}
    y_activ = snap(lowest + PITCH * (len(gate_nets) - 1) + 1.0)
    strip_y = {net: y_activ + 0.4 + PITCH * i for i, net in enumerate(strip_nets)}
    height = max(device(kind, d[0])[2] for d in devices)
    band_top = max(y_activ + height, max(strip_y.values()) + PAD / 2)

    # Place each device and wire its strips and gates
    x = x0
    for size, source, gate, drain in devices:
        cell, width, _, strips, gates = device(kind, size)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y_activ)))
        for index, (sx, stop) in enumerate(strips):
            net = source if index % 2 == 0 else drain
            ty = strip_y[net]

            # Extend a short strip up to its track
            if ty + PAD / 2 > y_activ + stop:
                box(METAL1, x + sx - 0.08, y_activ + stop - 0.1, x + sx + 0.08, ty)
            via1(x + sx, ty)
            track(net, ty, x + sx)
        # Contact each gate below its Activ, 0.24 um clear of it (Cnt.e asks 0.14)
        for gx in gates:
            gy = gate_y[gate]
            box(POLY, x + gx - 0.15, y_activ - 0.47, x + gx + 0.15, y_activ - 0.1)
            square(CONT, x + gx, y_activ - 0.32, 0.16)
            box(METAL1, x + gx - 0.13, y_activ - 0.19, x + gx + 0.13, gy)
            via1(x + gx, gy)
            track(gate, gy, x + gx)
        x += width + GAP
    x_right = x - GAP
    rows.append((kind, x0, y_activ, x_right, y_activ + height))

    # Tie the well or substrate along the top of the row
    rail = "VDDA" if kind == "p" else "VSS"
    tap_y = snap(band_top + 0.9 + TAP / 2)
    box(ACTIV, x0, tap_y - TAP / 2, x_right, tap_y + TAP / 2)
    box(METAL1, x0, tap_y - 0.25, x_right, tap_y + 0.25)
    count = int((x_right - x0 - 0.4) / 0.36)
    for i in range(count):
        square(CONT, x0 + 0.28 + 0.36 * i, tap_y, 0.16)
    for i in range(int((x_right - x0 - 0.4) / 1.0)):
        via1(x0 + 0.3 + 1.0 * i, tap_y)
        track(rail, tap_y, x0 + 0.3 + 1.0 * i)
    if kind == "p":
        box(PSD, x0 - 0.3, y_activ - 0.4, x_right + 0.3, y_activ + height + 0.4)
    else:
        box(PSD, x0 - 0.1, tap_y - TAP / 2 - 0.1, x_right + 0.1, tap_y + TAP / 2 + 0.1)
    return tap_y + TAP / 2 + ROW_SPACE


# Common-centroid maps
def quadrant_map(pattern, size_rows, size_cols):
    """Mirror a quadrant pattern (row 0 and column 0 next to the centre) into a full grid."""
    grid = []
    for r in range(2 * size_rows):
        dr = r - size_rows if r >= size_rows else size_rows - 1 - r
        row = []
        for c in range(2 * size_cols):
            dc = c - size_cols if c >= size_cols else size_cols - 1 - c
            row.append(pattern[dr][dc])
        grid.append(row)
    return grid


def number_units(grid, letter, order, size_rows, size_cols):
    """Give the units of one letter their indices, four mirror images at a time."""
    names = {}
    index = 0
    for dr, dc in order:
        for rq, cq in ((1, 1), (0, 0), (1, 0), (0, 1)):
            r = size_rows + dr if rq else size_rows - 1 - dr
            c = size_cols + dc if cq else size_cols - 1 - dc
            assert grid[r][c] == letter
            names[(r, c)] = index
            index += 1
    return names


PMOS_PATTERN = ["SMSK", "KSMS", "SKSM", "MSKS"]
PMOS_ORDER = [(1, 1), (2, 2), (0, 2), (2, 0), (1, 3), (3, 1), (3, 3), (0, 0)]
pmos_grid = quadrant_map(PMOS_PATTERN, 4, 4)
pmos_index = number_units(pmos_grid, "S", PMOS_ORDER, 4, 4)
for position, index in pmos_index.items():
    if index == 31:
        pmos_grid[position[0]][position[1]] = "D"

NMOS_PATTERN = ["MSMS", "SMSM"]
NMOS_ORDER = [(0, 1), (1, 0), (0, 3), (1, 2)]
nmos_grid = quadrant_map(NMOS_PATTERN, 2, 4)
nmos_index = number_units(nmos_grid, "S", NMOS_ORDER, 2, 4)

# NMOS: range mirror, sink array, master cascode
y = 0.0
half = "2120212R2120212"
range_row = half + half[::-1]
assert all(range_row.count(b) == n for b, n in RANGE_COUNTS.items())
dummy = (RANGE_UNIT, "VSS", "VSS", "VSS")
units = [dummy] + [(RANGE_UNIT, "VSS", "RG", RANGE_BRANCHES[b][0]) for b in range_row] + [dummy]
y = draw_row("n", units, y)
dummy = (RANGE_CASCODE, "VSS", "VSS", "VSS")
cascodes = [dummy] + [(RANGE_CASCODE, RANGE_BRANCHES[b][0], RANGE_BRANCHES[b][2], RANGE_BRANCHES[b][1])
                      for b in range_row] + [dummy]
y = draw_row("n", cascodes, y)

def draw_array(kind, grid, dummy, place, y):
    """Draw a unit grid inside a ring of dummies; place(r, c, letter) gives a unit and its extras."""
    for r in range(-1, len(grid) + 1):
        if r < 0 or r == len(grid):
            y = draw_row(kind, [dummy] * (len(grid[0]) + 2), y)
            continue
        units, extras = [dummy], []
        for c, letter in enumerate(grid[r]):
            unit, more = place(r, c, letter)
            units.append(unit)
            extras += more
        y = draw_row(kind, units + [dummy] + extras, y)
    return y


def place_nmos(r, c, letter):
    if letter == "M":
        return (NMOS_UNIT, "VSS", "GN", "NA"), []
    k = nmos_index[(r, c)]
    return (NMOS_UNIT, "VSS", "GN", "NB%d" % k), [(NMOS_CASCODE, "NB%d" % k, "VCN", "EL")]


def place_pmos(r, c, letter):
    if letter == "M":
        return (PMOS_UNIT, "VDDA", "GP", "GP"), []
    if letter == "K":
        return (PMOS_UNIT, "VDDA", "GP", "KA"), []
    if letter == "D":
        return (PMOS_UNIT, "VDDA", "VDDA", "VDDA"), []
    k = pmos_index[(r, c)]
    return (PMOS_UNIT, "VDDA", "GP", "SA%d" % k), [(PMOS_CASCODE, "SA%d" % k, "VCP", "SB%d" % k),
                                                   (PMOS_SWITCH, "SB%d" % k, "THB%d" % k, "EL"),
                                                   (PMOS_SWITCH, "SB%d" % k, "TH%d" % k, "VSS")]


y = draw_array("n", nmos_grid, (NMOS_UNIT, "VSS", "VSS", "VSS"), place_nmos, y)
y = draw_row("n", [(MASTER_CASCODE, "NA", "VCN", "GN")], y)
print("dac_core: range mirror and sink rows drawn, top at %.1f um" % y)

# PMOS: copy cascode, source array with its cascodes and switches
y += 2.0
y = draw_row("p", [(COPY_CASCODE, "KA", "VCP", "GN")], y)
y = draw_array("p", pmos_grid, (PMOS_UNIT, "VDDA", "VDDA", "VDDA"), place_pmos, y)

print("dac_core: source rows drawn, top at %.1f um" % (y - ROW_SPACE))

# Wells, implants and thick oxide
pmos_rows = [r for r in rows if r[0] == "p"]
x_edge = max(r[3] for r in rows)
box(NWELL, min(r[1] for r in pmos_rows) - 1.0, min(r[2] for r in pmos_rows) - 1.0,
    max(r[3] for r in pmos_rows) + 1.0, y - ROW_SPACE + 1.0)
box(TGO, -1.0, -1.0, x_edge + 1.0, y - ROW_SPACE + 1.0)

# Join each net's tracks with a Metal3 column right of the rows
x_column = x_edge + 1.5
columns = {}
for net in sorted(tracks, key=lambda n: (n not in ("VDDA", "VSS"), n)):
    if len(tracks[net]) > 1:
        columns[net] = x_column
        x_column += PITCH
x_block = x_column + 1.0

for net, items in tracks.items():
    for ty, x_left, x_right in items:
        if net in columns:
            x_right = columns[net]
            square(VIA2, x_right, ty, VIA)
        elif net in PORTS:
            x_right = x_block
        box(METAL2, x_left - WIRE / 2, ty - WIRE / 2, x_right + WIRE / 2, ty + WIRE / 2)
        if net in PORTS and net not in columns:
            square(PIN[METAL2], x_right - 0.2, ty, 0.3)
            top.shapes(layout.layer(*TEXT[METAL2])).insert(db.DText(net, db.DTrans(x_right - 0.2, ty)))
    if net in columns:
        ys = [item[0] for item in items]
        x = columns[net]
        box(METAL3, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
        if net in PORTS:
            square(PIN[METAL3], x, max(ys), 0.3)
            top.shapes(layout.layer(*TEXT[METAL3])).insert(db.DText(net, db.DTrans(x, max(ys))))

missing = [net for net in PORTS if net not in tracks]
if missing:
    sys.exit("ports with no wire: " + " ".join(missing))

# Write the flat cell
top.flatten(-1, True)
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box_um = top.dbbox()
print("dac_core: %.1f x %.1f um, %d columns, written to %s"
      % (box_um.width(), box_um.height(), len(columns), OUTPUT))
