# Capacitor array layout

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python"), os.path.join(root, "tools")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

import gen_cdac  # noqa: E402

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdac")

LAYERS = {
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tm1": (126, 0),
    "m3_text": (30, 25), "m5_text": (67, 25), "tm1_text": (126, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# Every unit has its own Metal5 lower plate, 0.6 um round its MIM (MIM.c), and the
# plates keep the wide-metal space of 0.24 um (Mn.e) on both axes. One TopMetal1
# sheet covers the whole array and its ring, since a unit's own 1.26 um of
# TopMetal1 is under TM1.a.
UNIT_WIDTH, UNIT_LENGTH = 1.14, 1.145
PLATE_MARGIN = 0.6
SPACE = 0.24
PITCH_X = UNIT_WIDTH + 2 * PLATE_MARGIN + SPACE
PITCH_Y = UNIT_LENGTH + 2 * PLATE_MARGIN + SPACE
SHEET_MARGIN = 0.06

# Bottom-plate lines run down on Metal3 under the plates, up to five a column,
# never under a gap between columns. A VSS strip on Metal4 under every gap between
# rows screens them there, so the top plate sees no line. A first draw with Metal4
# lines and no strips gave the centre columns' units more coupling to the top plate
# than the others', and bit 8 read 0.07 LSB light.
TRACK_PITCH = 0.41
LINE_WIDTH = 0.2
VIA = 0.19
SHIELD_OVERLAP = 0.15
# Metal4 landing of a stacked via, square for M4.d's 0.144 um2
PAD = 0.4
# Stacked vias from a plate to its line, at the MIM's lower and upper ends
VIA_OFFSETS = (0.1, UNIT_LENGTH - 0.1)

# Collecting buses on Metal2 below the ring, the short centre buses nearest
BUS_FIRST = -1.4
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
BUS_ORDER = ["B1", "B2", "B3", "B4", "B5", "B6", "B7", "B8"]
# The ring's lower plates join along their outer margins
BRIDGE = 0.5
# Substrate ties beside the ring. Without them Magic leaves the substrate a floating
# node, through which every bus couples to the top plate.
TIE_WIDTH = 0.6
TIE_SPACE = 0.4
TIE_STEP = 4.0

places = gen_cdac.placement()
columns = gen_cdac.COLUMNS + 2
rows = gen_cdac.ROWS + 2
centre = [column + 1 for column in gen_cdac.CENTRE_COLUMNS]

# Tracks of each centre column, mirrored about the array's axis
CENTRE_TRACKS = {
    centre[0]: {"B4": -2, "B3": -1, "B2": 0, "B1": 1, "B0": 2},
    centre[1]: {"BD": -2, "B1": -1, "B2": 0, "B3": 1, "B4": 2},
}


def rect(name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def origin(column, row):
    """Lower left corner of a unit's MIM."""
    return column * PITCH_X, row * PITCH_Y


def track_x(column, net):
    x, _ = origin(column, 0)
    offset = CENTRE_TRACKS[column][net] if column in CENTRE_TRACKS else 0
    return x + UNIT_WIDTH / 2 + offset * TRACK_PITCH


# Place the units
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT_WIDTH}u", "l": f"{UNIT_LENGTH}u"})
for (column, row), net in places.items():
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*origin(column, row))))

# Cover the array with the top plate
right, upper = origin(columns - 1, rows - 1)
rect("tm1", -SHEET_MARGIN, -SHEET_MARGIN, right + UNIT_WIDTH + SHEET_MARGIN, upper + UNIT_LENGTH + SHEET_MARGIN)

# Join the ring's lower plates on VSS
left_edge, bottom_edge = -PLATE_MARGIN, -PLATE_MARGIN
right_edge = right + UNIT_WIDTH + PLATE_MARGIN
top_edge = upper + UNIT_LENGTH + PLATE_MARGIN
rect("m5", left_edge, bottom_edge, right_edge, bottom_edge + BRIDGE)
rect("m5", left_edge, top_edge - BRIDGE, right_edge, top_edge)
rect("m5", left_edge, bottom_edge, left_edge + BRIDGE, top_edge)
rect("m5", right_edge - BRIDGE, bottom_edge, right_edge, top_edge)

# Tie the substrate on both sides, up to the ring's Metal5
for x, plate_from in ((left_edge - TIE_SPACE - TIE_WIDTH, left_edge), (right_edge + TIE_SPACE, right_edge)):
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TIE_WIDTH}u", "l": f"{top_edge - bottom_edge:.3f}u"})
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(x, bottom_edge)))
    middle = x + TIE_WIDTH / 2
    rect("m1", middle - 0.2, bottom_edge + 0.1, middle + 0.2, top_edge - 0.1)
    rect("m5", x if x < plate_from else x + TIE_WIDTH, bottom_edge, plate_from, top_edge)
    y = bottom_edge + 0.5
    while y < top_edge - 0.5:
        for via, pad in (("via1", "m2"), ("via2", "m3"), ("via3", "m4"), ("via4", None)):
            square(via, middle, y, VIA / 2)
            if pad:
                rect(pad, middle - 0.2, y - 0.3, middle + 0.2, y + 0.3)
        y += TIE_STEP

# Screen the gaps between rows with VSS, tied to the ring's plates at both ends
for row in range(rows - 1):
    _, y = origin(0, row)
    low = y + UNIT_LENGTH + PLATE_MARGIN - SHIELD_OVERLAP
    high = low + SPACE + 2 * SHIELD_OVERLAP
    rect("m4", left_edge + 0.1, low, right_edge - 0.1, high)
    for x in (left_edge + BRIDGE / 2, right_edge - BRIDGE / 2):
        square("via4", x, (low + high) / 2, VIA / 2)

# Drop each unit's plate to its line
lines = {}
for (column, row), net in places.items():
    if net == gen_cdac.DUMMY:
        continue
    x = track_x(column, net)
    _, y = origin(column, row)
    for offset in VIA_OFFSETS:
        square("via4", x, y + offset, VIA / 2)
        square("via3", x, y + offset, VIA / 2)
        square("m4", x, y + offset, PAD / 2)
    reach = lines.get((column, net), y)
    lines[column, net] = max(reach, y + VIA_OFFSETS[-1])

# Take each group's pin from its line nearest the centre on the left, or its only line
pin_columns = {}
for net in {name for _, name in lines}:
    own = sorted(column for column, name in lines if name == net)
    left = [column for column in own if column <= centre[0]]
    pin_columns[net] = left[-1] if left else own[0]

# Run each line down to its bus, or to the cell's edge where it is the pin
bus_y = {net: BUS_FIRST - index * BUS_PITCH for index, net in enumerate(BUS_ORDER)}
pin_y = bus_y[BUS_ORDER[-1]] - 0.8
pins = {}
for (column, net), highest in sorted(lines.items()):
    x = track_x(column, net)
    if column == pin_columns[net]:
        pins[net] = x
        low = pin_y
    else:
        low = bus_y[net] - VIA / 2 - 0.05
    rect("m3", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, highest + VIA / 2 + 0.05)

# Collect the lines of each group on its bus
for net in BUS_ORDER:
    xs = [track_x(column, name) for column, name in lines if name == net]
    y = bus_y[net]
    rect("m2", min(xs) - VIA / 2 - 0.05, y - BUS_WIDTH / 2, max(xs) + VIA / 2 + 0.05, y + BUS_WIDTH / 2)
    for x in xs:
        square("via2", x, y, VIA / 2)

# Label the ports
missing = [name for name, _ in gen_cdac.GROUPS if name not in pins]
if missing:
    sys.exit(f"cdac: no pin for {', '.join(missing)}")
for net, x in pins.items():
    top.shapes(layer["m3_text"]).insert(db.DText(net, db.DTrans(x, pin_y + 0.2)))
top.shapes(layer["tm1_text"]).insert(db.DText("TOP", db.DTrans(right + UNIT_WIDTH, (upper + UNIT_LENGTH) / 2)))
top.shapes(layer["m5_text"]).insert(db.DText("VSS", db.DTrans(right_edge / 2, bottom_edge + BRIDGE / 2)))

layout.write(sys.argv[1])
box = top.dbbox()
print(f"cdac layout written to {sys.argv[1]}: {box.width():.2f} x {box.height():.2f} um,"
      f" {len(places)} units, {box.width() * box.height():.0f} um2")
