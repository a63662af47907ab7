# Comparator layout

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "nwell": (31, 0), "m1_text": (8, 25), "m3_text": (30, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# The N half of the core is the P half mirrored about x = 0 and raised by SHIFT, and
# its tracks lie SHIFT above the P half's. FP/FN and XP/XN then get wires of equal
# length on every metal, with as many vias.
SHIFT = 0.5
FP_TRACK = 4.6
INP_BUS, INN_BUS = -1.7, -2.2
# Tracks from 6.1 to 9.1 cross none of the XP/XN stubs, and those at 6.1 stay off the
# N half's FN stub. Nets that keep to one side of the core share a height. CLKI steps
# up by SHIFT at the axis, so its stubs to the precharge gates match on both halves.
TRACKS = {
    "QB": 6.1, "STOP": 6.1, "CLKI": (6.6, 6.6 + SHIFT), "CLKI_B": 6.6, "SN": 7.6,
    "DONE_B": 8.1, "Q": 8.6, "CLK": 8.6, "SP": 9.1, "RUN": 9.1,
    "XP": 11.6, "XN": 11.6 + SHIFT,
}
LOCAL = {"QS", "QBS", "DNS", "RNS", "HNS", "CNS"}

RING_LEFT, RING_RIGHT = -10.9, 11.93
RING_BOTTOM, RING_TOP = -2.3, 11.3
RING_WIDTH = 0.78
NMOS_TOP = 9.6
PMOS_BOTTOM = 14.0
NTAP_BOTTOM = 17.0

pins = {net: [] for net in [*TRACKS, "FP", "FN"]}


def rect(name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def stub(name, x, y1, y2):
    # keep at least the minimum area of a Metal2 to Metal4 shape
    reach = max(0.15, 0.33 - abs(y2 - y1) / 2)
    rect(name, x - 0.11, min(y1, y2) - reach, x + 0.11, max(y1, y2) + reach)


def strip_via(x, y):
    rect("m1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    square("via1", x, y, 0.095)


def stack(x, y, track):
    """Vias from a Metal1 landing up to Metal4, and Metal4 down to a Metal3 track."""
    square("via1", x, y, 0.095)
    for name in ("m2", "m3"):
        rect(name, x - 0.11, y - 0.33, x + 0.11, y + 0.33)
    square("via2", x, y, 0.095)
    square("via3", x, y, 0.095)
    stub("m4", x, y, track)
    square("via3", x, track, 0.095)


def drop(x, y, track):
    """Metal2 from a Metal1 landing at (x, y) to a Metal3 track."""
    square("via1", x, y, 0.095)
    stub("m2", x, y, track)
    square("via2", x, track, 0.095)


class Mos:
    """One-finger kit device, placed by the centre of its first strip (a); the second
    strip (b) lies on the given side of it."""

    def __init__(self, kind, w, l, xa, y0, side=1):
        self.kind, self.w, self.l, self.y0 = kind, w, l, y0
        self.xa, self.xb = xa, xa + side * (l + 0.38)
        self.gate = sorted([xa + side * 0.19, xa + side * (0.19 + l)])
        params = {"w": f"{w}u", "l": f"{l}u", "ng": 1, "model": f"sg13_lv_{kind}"}
        if side > 0:
            trans = db.DTrans(xa - 0.15, y0)
        else:
            trans = db.DTrans(db.DTrans.M90, xa + 0.15, y0)
        pcell(kind, params, trans)

    def x(self, strip):
        return self.xa if strip == "a" else self.xb

    def edge(self):
        return self.y0 + self.w if self.kind == "nmos" else self.y0

    def outward(self):
        return 1 if self.kind == "nmos" else -1

    def pad(self, x, extra=0.0):
        """Poly contact beyond the track end of the gate, centred on x."""
        out = self.outward()
        y = self.edge() + out * (0.37 + extra)
        rect("poly", self.gate[0], self.edge(), self.gate[1], y + out * 0.15)
        rect("poly", min(self.gate[0], x - 0.15), y - 0.15, max(self.gate[1], x + 0.15), y + 0.15)
        square("cont", x, y, 0.08)
        rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        return x, y

    def pin(self, strip):
        """Landing on a strip at its track end."""
        x = self.x(strip)
        y = self.edge() - self.outward() * 0.15
        rect("m1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
        return x, y

    def tie(self, strip, y):
        """Metal1 from a strip to a supply rail at height y."""
        x = self.x(strip)
        rect("m1", x - 0.08, y, x + 0.08, self.y0 + self.w / 2)


def place_row(kind, entries, near, top_edge, rail_y):
    """Places one-finger devices outwards from the near strip x and lands their pins.

    Each entry is (name, w, l, net of strip a, net of strip b, gate net, pad strip,
    extra pad distance). Strip a is the one nearer the axis on the right, farther on
    the left."""
    side = 1 if near > 0 else -1
    devices = []
    x = near
    for name, w, l, net_a, net_b, gate, pad_strip, extra in entries:
        span = l + 0.38
        xa = x if side > 0 else x - span
        y0 = top_edge - w if kind == "nmos" else top_edge
        device = Mos(kind, w, l, xa, y0)
        device.nets = {"a": net_a, "b": net_b}
        devices.append(device)
        for strip, net in device.nets.items():
            if net in ("VSS", "AVDD"):
                device.tie(strip, rail_y)
            elif net in pins:
                pins[net].append((*device.pin(strip), kind))
        pins[gate].append((*device.pad(device.x(pad_strip), extra), kind))
        x = device.xb + 0.6 if side > 0 else device.xa - 0.6

    # join series devices at the far end of their strips
    devices.sort(key=lambda device: device.xa)
    for left, right in zip(devices, devices[1:]):
        if left.nets["b"] == right.nets["a"] and left.nets["b"] in LOCAL:
            y = left.y0 if kind == "nmos" else left.y0 + left.w - 0.2
            rect("m1", left.xb - 0.08, y, right.xa + 0.08, y + 0.2)
    return devices


# place the input pair, in groups of two fingers about a shared drain
# The groups run ABBA then BAAB, so the mirror image of XINP's drains is XINN's.
PAIR_X0 = -7.19
PITCH = 0.88
A_GROUPS = (0, 3, 5, 6)
pcell("nmos", {"w": "64u", "l": "0.5u", "ng": 16, "model": "sg13_lv_nmos"}, db.DTrans(PAIR_X0, 0))


def strip_x(index):
    return PAIR_X0 + 0.15 + PITCH * index


for group in range(8):
    drain = strip_x(2 * group + 1)
    first = PAIR_X0 + 0.34 + 2 * PITCH * group
    offset = 0 if group in A_GROUPS else SHIFT

    # join the group's gates below the diffusion
    rect("poly", first, -0.51, first + 0.5, 0)
    rect("poly", first + PITCH, -0.51, first + PITCH + 0.5, 0)
    rect("poly", first, -0.51, first + PITCH + 0.5, -0.21)
    square("cont", drain, -0.36, 0.08)
    rect("m1", drain - 0.15, -0.52, drain + 0.15, -0.20)
    drop(drain, -0.36, INP_BUS if offset == 0 else INN_BUS)

    # lift the drain to its track
    rect("m1", drain - 0.16, 3.15 + offset, drain + 0.16, 3.45 + offset)
    drop(drain, 3.3 + offset, FP_TRACK + offset)

# join the sources below the gates
for index in range(0, 17, 2):
    rect("m1", strip_x(index) - 0.08, -1.2, strip_x(index) + 0.08, 0)
rect("m1", strip_x(0) - 0.08, -1.2, strip_x(16) + 0.08, -0.9)

# draw the drain tracks and the input buses
for y, left, right in ((FP_TRACK, 1, 13), (FP_TRACK + SHIFT, 3, 15), (INP_BUS, 1, 13), (INN_BUS, 3, 15)):
    rect("m3", strip_x(left) - 0.15, y - 0.12, strip_x(right) + 0.15, y + 0.12)

# tie the edge dummies to the ring
for x0 in (PAIR_X0 - 1.48, PAIR_X0 + 14.68):
    pcell("nmos", {"w": "4u", "l": "0.5u", "ng": 1, "model": "sg13_lv_nmos"}, db.DTrans(x0, 0))
    rect("poly", x0 + 0.34, -0.51, x0 + 0.84, 0)
    square("cont", x0 + 0.59, -0.36, 0.08)
    for strip in (x0 + 0.15, x0 + 1.03):
        rect("m1", strip - 0.08, -0.36, strip + 0.08, 0)
    if x0 < 0:
        rect("m1", RING_LEFT - RING_WIDTH + 0.1, -0.52, x0 + 1.11, -0.20)
    else:
        rect("m1", x0 + 0.07, -0.52, RING_RIGHT + RING_WIDTH - 0.1, -0.20)

# place the latch nmos of each half
XLNP = Mos("nmos", 4, 0.4, -1.88, 5.6)
XLNN = Mos("nmos", 4, 0.4, 1.88, 5.6 + SHIFT, side=-1)
for device, side, drain, gate in ((XLNP, 1, "XP", "XN"), (XLNN, -1, "XN", "XP")):
    offset = 0 if side > 0 else SHIFT
    strip_via(device.xa, device.y0 + 0.2)
    drop(device.xa, device.y0 + 0.2, FP_TRACK + offset)
    pins[drain].append((*device.pin("b"), "nmos"))

    # Raise the P side's cross-coupled gate contact by two shifts. The XN stub to it
    # then matches the XP stub to the N side's contact.
    raised = 2 * SHIFT if side > 0 else 0.0
    pins[gate].append((*device.pad(device.xa - side * 0.5, raised), "nmos"))

# turn the clocked tail so that its drain lies over the pair's centre source
pcell("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1, "model": "sg13_lv_nmos"},
      db.DTrans(db.DTrans.R270, -0.15, 8.31))
strip_via(0, 7.65)
strip_via(0, 3.7)
stub("m2", 0, 7.65, 3.7)
rect("poly", -0.5, 7.84, -0.33, 7.97)
rect("poly", -0.8, 7.755, -0.5, 8.055)
square("cont", -0.65, 7.905, 0.08)
rect("m1", -0.8, 7.745, -0.5, 8.065)
pins["CLKI"].append((-0.65, 7.905, "nmos"))
rect("m1", -0.1, 8.08, 0.1, RING_TOP + 0.7)

# place the logic nmos
LEFT_NMOS = [
    ("XSPN", 0.5, 0.13, "VSS", "SP", "XP", "a", 0),
    ("XQN1", 0.3, 0.13, "VSS", "Q", "SN", "a", 0),
    ("XQN2", 0.3, 0.13, "VSS", "Q", "QB", "a", 0),
    ("XBN1", 0.3, 0.13, "VSS", "QB", "SP", "a", 0),
    ("XBN2", 0.3, 0.13, "VSS", "QB", "Q", "a", 0),
    ("XDNN1", 0.3, 0.13, "VSS", "DONE_B", "SP", "a", 0),
    ("XDNN2", 0.3, 0.13, "VSS", "DONE_B", "SN", "a", 0),
]
RIGHT_NMOS = [
    ("XSNN", 0.5, 0.13, "SN", "VSS", "XN", "b", 0),
    ("XRNN1", 0.3, 0.13, "RUN", "RNS", "CLK", "b", 0),
    ("XRNN2", 0.3, 0.13, "RNS", "VSS", "STOP", "a", 0),
    ("XHNN1", 0.3, 0.13, "STOP", "HNS", "DONE_B", "b", 0),
    ("XHNN2", 0.3, 0.13, "HNS", "VSS", "RUN", "a", 0),
    ("XCNN1", 0.3, 0.13, "CLKI_B", "CNS", "CLK", "b", 0),
    ("XCNN2", 0.3, 0.13, "CNS", "VSS", "RUN", "a", 0),
    ("XCIN", 0.5, 0.13, "VSS", "CLKI", "CLKI_B", "a", 0),
]
left = place_row("nmos", LEFT_NMOS, -3.0, NMOS_TOP, 8.5)
right = place_row("nmos", RIGHT_NMOS, 3.0, NMOS_TOP + SHIFT, 8.5 + SHIFT)

# run VSS rails under the logic nmos
rect("m1", RING_LEFT - RING_WIDTH + 0.1, 8.2, left[-1].xa + 0.08, 8.5)
rect("m1", right[0].xb - 0.08, 8.2 + SHIFT, RING_RIGHT + RING_WIDTH - 0.1, 8.5 + SHIFT)

# place the pmos, the precharge and latch devices next to the axis
LEFT_PMOS = [
    ("XLPP", 2, 0.2, "AVDD", "XP", "XN", "a", 0),
    ("XRXP", 0.5, 0.13, "AVDD", "XP", "CLKI", "a", 0),
    ("XRFP", 0.5, 0.13, "AVDD", "FP", "CLKI", "a", 0),
    ("XSPP", 1, 0.3, "AVDD", "SP", "XP", "a", 0),
    ("XQP2", 2, 0.3, "QS", "Q", "QB", "a", 0),
    ("XQP1", 2, 0.3, "AVDD", "QS", "SN", "a", 0),
    ("XBP2", 2, 0.3, "QBS", "QB", "Q", "a", 0),
    ("XBP1", 2, 0.3, "AVDD", "QBS", "SP", "a", 0),
    ("XDNP2", 1, 0.3, "DNS", "DONE_B", "SN", "a", 0),
    ("XDNP1", 1, 0.3, "AVDD", "DNS", "SP", "a", 0),
]
RIGHT_PMOS = [
    ("XLPN", 2, 0.2, "XN", "AVDD", "XP", "b", 2 * SHIFT),
    ("XRXN", 0.5, 0.13, "XN", "AVDD", "CLKI", "b", 0),
    ("XRFN", 0.5, 0.13, "FN", "AVDD", "CLKI", "b", 0),
    ("XSNP", 1, 0.3, "SN", "AVDD", "XN", "b", 0),
    ("XHNP1", 0.5, 0.3, "STOP", "AVDD", "DONE_B", "b", 0),
    ("XHNP2", 0.5, 0.3, "AVDD", "STOP", "RUN", "a", 0),
    ("XRNP1", 0.5, 0.3, "RUN", "AVDD", "CLK", "b", 0),
    ("XRNP2", 0.5, 0.3, "AVDD", "RUN", "STOP", "a", 0),
    ("XCNP1", 0.5, 0.3, "CLKI_B", "AVDD", "CLK", "b", 0),
    ("XCNP2", 0.5, 0.3, "AVDD", "CLKI_B", "RUN", "a", 0),
    ("XCIP", 1, 0.3, "AVDD", "CLKI", "CLKI_B", "a", 0),
]
left_p = place_row("pmos", LEFT_PMOS, -0.7, PMOS_BOTTOM, NTAP_BOTTOM + 0.3)
right_p = place_row("pmos", RIGHT_PMOS, 0.7, PMOS_BOTTOM + SHIFT, NTAP_BOTTOM + 0.3)

# take the precharge drains of FP and FN straight down to the pair's tracks
for net, track in (("FP", FP_TRACK), ("FN", FP_TRACK + SHIFT)):
    for x, y, kind in pins.pop(net):
        stack(x, y, track)

# route every net on its Metal3 track, nmos pins on Metal2 and pmos pins on Metal4
segments = []
for net, heights in TRACKS.items():
    left_y, right_y = heights if isinstance(heights, tuple) else (heights, heights)
    xs = [x for x, _, _ in pins[net]]
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    if left_y == right_y:
        pieces = [(left_y, x1, x2)]
    else:
        pieces = [(left_y, x1, 0.12), (right_y, -0.12, x2)]
        rect("m3", -0.12, left_y, 0.12, right_y)
    for y, start, end in pieces:
        for other, other_y, other_start, other_end in segments:
            if other_y == y and start < other_end + 0.21 and other_start < end + 0.21:
                sys.exit(f"comparator: tracks of {net} and {other} overlap at y = {y}")
        segments.append((net, y, start, end))
        rect("m3", start, y - 0.12, end, y + 0.12)
    for x, y, kind in pins[net]:
        track = left_y if x < 0 else right_y
        if kind == "nmos":
            drop(x, y, track)
        else:
            stack(x, y, track)

# ring every nmos with substrate ties, the top side raised by SHIFT on the N half
width = RING_RIGHT + RING_WIDTH - (RING_LEFT - RING_WIDTH)
pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{RING_WIDTH}u"}, db.DTrans(RING_LEFT - RING_WIDTH, RING_BOTTOM))
pcell("ptap1", {"w": f"{RING_WIDTH - RING_LEFT:.3f}u", "l": f"{RING_WIDTH}u"},
      db.DTrans(RING_LEFT - RING_WIDTH, RING_TOP))
pcell("ptap1", {"w": f"{RING_RIGHT + RING_WIDTH:.3f}u", "l": f"{RING_WIDTH}u"}, db.DTrans(0, RING_TOP + SHIFT))
for x, top_y in ((RING_LEFT - RING_WIDTH, RING_TOP), (RING_RIGHT, RING_TOP + SHIFT)):
    height = top_y - RING_BOTTOM - RING_WIDTH
    pcell("ptap1", {"w": f"{RING_WIDTH}u", "l": f"{height:.3f}u"}, db.DTrans(x, RING_BOTTOM + RING_WIDTH))
    rect("m1", x + 0.09, RING_BOTTOM + 0.09, x + RING_WIDTH - 0.09, top_y + RING_WIDTH - 0.09)

# close Metal1 round the ring
rect("m1", RING_LEFT - RING_WIDTH + 0.09, RING_BOTTOM + 0.09, RING_RIGHT + RING_WIDTH - 0.09, RING_BOTTOM + 0.69)
rect("m1", RING_LEFT - RING_WIDTH + 0.09, RING_TOP + 0.09, 0.3, RING_TOP + 0.69)
rect("m1", -0.3, RING_TOP + SHIFT + 0.09, RING_RIGHT + RING_WIDTH - 0.09, RING_TOP + SHIFT + 0.69)

# shield the drain tracks above and below with VSS on Metal3, tied to the ring's sides
for y in (FP_TRACK - 0.5, FP_TRACK + SHIFT + 0.5):
    rect("m3", RING_LEFT - RING_WIDTH + 0.1, y - 0.12, RING_RIGHT + RING_WIDTH - 0.1, y + 0.12)
    for x in (RING_LEFT - RING_WIDTH / 2, RING_RIGHT + RING_WIDTH / 2):
        square("via1", x, y, 0.095)
        rect("m2", x - 0.11, y - 0.33, x + 0.11, y + 0.33)
        square("via2", x, y, 0.095)

# tie the well along the top of the pmos
pmos_left = min(device.xa for device in left_p) - 0.15
pmos_right = max(device.xb for device in right_p) + 0.15
pcell("ntap1", {"w": f"{pmos_right - pmos_left:.3f}u", "l": "1u"}, db.DTrans(pmos_left, NTAP_BOTTOM))
rect("nwell", pmos_left - 0.31, PMOS_BOTTOM - 0.4, 0, NTAP_BOTTOM + 1.24)
rect("nwell", 0, PMOS_BOTTOM + SHIFT - 0.4, pmos_right + 0.31, NTAP_BOTTOM + 1.24)

# label the ports
labels = {
    "INP": ("m3_text", 0, INP_BUS), "INN": ("m3_text", 0, INN_BUS),
    "CLK": ("m3_text", None, TRACKS["CLK"]), "Q": ("m3_text", None, TRACKS["Q"]),
    "QB": ("m3_text", None, TRACKS["QB"]),
    "AVDD": ("m1_text", -1, NTAP_BOTTOM + 0.5), "VSS": ("m1_text", 0, RING_BOTTOM + RING_WIDTH / 2),
}
for text, (name, x, y) in labels.items():
    if x is None:
        x = pins[text][0][0]
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(x, y)))

layout.write(sys.argv[1])
print(f"comparator layout written to {sys.argv[1]}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
