# ==========================================================================
# core.py  layout of the biquad core
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
DEVICES = OUT / "devices"

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------
# MOSFETs: generator, total width, length, units, fingers a unit. Devices of
# one group must have the same finger length, and those of a comb or an
# isolated group the same finger width as well. Resistors: kit width, body
# length of one strip, strips in series. The strips are those of the
# schematic, since the extracted netlist carries a head resistance for
# every strip. MIM capacitors: width and length.
#
# ddcc_highpass and ddcc_notch have the devices of ddcc plus a compensation
# network (xrz, xcc), and ddcc_allpass a drive capacitor (xcd) instead.
HIGHPASS_MOSFETS = {
    "xmb":    ("nfet_01v8",  50,     2,     5, 2),
    "xmsb":   ("nfet_01v8",  20,     2,     2, 2),
    "xmspc":  ("nfet_01v8",  20,     2,     2, 2),
    "xppb":   ("pfet_01v8",  7.2,    2,     1, 2),
    "xppcb":  ("pfet_01v8",  2.2,    0.5,   1, 1),
    "xppc":   ("pfet_01v8",  7.2,    2,     1, 2),
    "xncb":   ("nfet_01v8",  0.64,   0.5,   1, 1),
    "xppl":   ("pfet_01v8",  7.2,    2,     1, 2),
    "xnlb":   ("nfet_01v8",  3,      1,     1, 1),
    "xmt1":   ("nfet_01v8",  40,     2,     2, 2),
    "xmt2":   ("nfet_01v8",  40,     2,     2, 2),
    "xmt3":   ("nfet_01v8",  40,     2,     2, 2),
    "xmt4":   ("nfet_01v8",  40,     2,     2, 2),
    "xm1":    ("nfet_01v8",  24,     0.5,   2, 2),
    "xm2":    ("nfet_01v8",  24,     0.5,   2, 2),
    "xm3":    ("nfet_01v8",  24,     0.5,   2, 2),
    "xm4":    ("nfet_01v8",  24,     0.5,   2, 2),
    "xpfd":   ("pfet_01v8",  20,     1,     2, 2),
    "xpfo":   ("pfet_01v8",  20,     1,     2, 2),
    "xpcd":   ("pfet_01v8",  5,      0.5,   2, 1),
    "xpco":   ("pfet_01v8",  5,      0.5,   2, 1),
    "xnmd":   ("nfet_01v8",  1.28,   1,     2, 1),
    "xnmo":   ("nfet_01v8",  1.28,   1,     2, 1),
    "xn8":    ("nfet_01v8",  8,      1,     2, 1),
    "xn9":    ("nfet_01v8",  7.68,   1,     2, 1),
    "xnl8":   ("nfet_01v8",  64,     1,     4, 2),
    "xnl9":   ("nfet_01v8",  64,     1,     4, 2),
    "xnc8":   ("nfet_01v8",  8,      0.5,   2, 1),
    "xnc9":   ("nfet_01v8",  8,      0.5,   2, 1),
    "xppx":   ("pfet_01v8",  90,     2,     2, 2),
    "xppz":   ("pfet_01v8",  85.44,  2,     2, 2),
}

# ddcc has no Z trim, so its Z copy is the X stage's own size
DDCC_MOSFETS = {
    **HIGHPASS_MOSFETS,
    "xn9":    ("nfet_01v8",  8,      1,     2, 1),
    "xppz":   ("pfet_01v8",  90,     2,     2, 2),
}

HIGHPASS_RESISTORS = {
    "xrpb":   ("1p41",  140.6,   1),
    "xrpc":   ("1p41",  140.6,   1),
    "xrpl":   ("1p41",  140.6,   1),
    "xrpcb":  ("0p35",  160,     1),
    "xrcb":   ("0p35",  215,     1),
    "xrsa":   ("0p35",  22.78,   8),
    "xrsb":   ("0p35",  22.78,   8),
    "xrfd":   ("2p85",  42.3,    1),
    "xrfo":   ("2p85",  42.3,    1),
    "xrmd":   ("1p41",  24.4,    1),
    "xrmo":   ("1p41",  24.4,    1),
    "xrpx":   ("2p85",  23.3,    1),
    "xrpz":   ("2p85",  23.3,    1),
    "xrz":    ("0p69",  24,      1),
}

HIGHPASS_CAPACITORS = {
    "xcc":    (12, 12),
}

NOTCH_RESISTORS = {
    **HIGHPASS_RESISTORS,
    "xrz":    ("0p35",  19.1,    1),
}

NOTCH_CAPACITORS = {
    "xcc":    (5.33, 5.33),
}

# ddcc_allpass is ddcc with a stronger X and Z stage
ALLPASS_MOSFETS = {
    **DDCC_MOSFETS,
    "xn8":    ("nfet_01v8",  13,     1.1,   2, 1),
    "xn9":    ("nfet_01v8",  13,     1.1,   2, 1),
    "xnl8":   ("nfet_01v8",  96,     1,     4, 2),
    "xnl9":   ("nfet_01v8",  96,     1,     4, 2),
    "xnc8":   ("nfet_01v8",  12,     0.5,   2, 1),
    "xnc9":   ("nfet_01v8",  12,     0.5,   2, 1),
    "xmsb":   ("nfet_01v8",  60,     2,     2, 2),
    "xppb":   ("pfet_01v8",  21.6,   2,     3, 2),
    "xppx":   ("pfet_01v8",  270,    4,     4, 2),
    "xppz":   ("pfet_01v8",  270,    4,     4, 2),
}

ALLPASS_RESISTORS = {
    **HIGHPASS_RESISTORS,
    "xrpb":   ("1p41",  46.9,    1),
    "xrpx":   ("2p85",  13.8,    1),
    "xrpz":   ("2p85",  13.8,    1),
}

ALLPASS_CAPACITORS = {
    "xcd":    (2.1, 2.1),
}

# R1 and R2 in A B B A order, R3 beside them, all of one 5 kOhm strip
CORE_RESISTORS = {
    "xr1":    ("1p41",  20.5,    2),
    "xr2":    ("1p41",  20.5,    2),
    "xr3":    ("1p41",  20.5,    8),
}

# --------------------------------------------------------------------------
# Nets of the DDCC+ devices (drain gate source body, the two ends, or the
# top and bottom plates)
# --------------------------------------------------------------------------
HIGHPASS_NETS = {
    "xmb":    ("ibias",       "ibias",   "vss",         "vss"),
    "xmsb":   ("pbias",       "ibias",   "vss",         "vss"),
    "xmspc":  ("pcas",        "ibias",   "vss",         "vss"),
    "xppb":   ("pbias",       "pbias",   "pb_deg",      "vdd"),
    "xppcb":  ("pcas",        "pcas",    "pc_deg",      "vdd"),
    "xppc":   ("ncas",        "pbias",   "nc_deg",      "vdd"),
    "xncb":   ("ncas",        "ncas",    "nc_src",      "vss"),
    "xppl":   ("limit",       "pbias",   "pl_deg",      "vdd"),
    "xnlb":   ("limit",       "limit",   "vss",         "vss"),
    "xmt1":   ("pair_a1",     "ibias",   "vss",         "vss"),
    "xmt2":   ("pair_a2",     "ibias",   "vss",         "vss"),
    "xmt3":   ("pair_b1",     "ibias",   "vss",         "vss"),
    "xmt4":   ("pair_b2",     "ibias",   "vss",         "vss"),
    "xm1":    ("fold_out",    "y1",      "pair_a1",     "pair_a1"),
    "xm2":    ("fold_diode",  "y2",      "pair_a2",     "pair_a2"),
    "xm3":    ("fold_out",    "y3",      "pair_b1",     "pair_b1"),
    "xm4":    ("fold_diode",  "x",       "pair_b2",     "pair_b2"),
    "xpfd":   ("fold_diode",  "pbias",   "fd_deg",      "vdd"),
    "xpfo":   ("fold_out",    "pbias",   "fo_deg",      "vdd"),
    "xpcd":   ("mirror",      "pcas",    "fold_diode",  "vdd"),
    "xpco":   ("drive",       "pcas",    "fold_out",    "vdd"),
    "xnmd":   ("mirror",      "mirror",  "md_deg",      "vss"),
    "xnmo":   ("drive",       "mirror",  "mo_deg",      "vss"),
    "xn8":    ("x_cas",       "drive",   "x_lim",       "vss"),
    "xn9":    ("z_cas",       "drive",   "z_lim",       "vss"),
    "xnl8":   ("x_lim",       "limit",   "vss",         "vss"),
    "xnl9":   ("z_lim",       "limit",   "vss",         "vss"),
    "xnc8":   ("x",           "ncas",    "x_cas",       "vss"),
    "xnc9":   ("z",           "ncas",    "z_cas",       "vss"),
    "xppx":   ("x",           "pbias",   "x_load",      "vdd"),
    "xppz":   ("z",           "pbias",   "z_load",      "vdd"),
    "xrpb":   ("vdd",         "pb_deg"),
    "xrpcb":  ("vdd",         "pc_deg"),
    "xrpc":   ("vdd",         "nc_deg"),
    "xrcb":   ("nc_src",      "vss"),
    "xrpl":   ("vdd",         "pl_deg"),
    "xrsa":   ("pair_a1",     "pair_a2"),
    "xrsb":   ("pair_b1",     "pair_b2"),
    "xrfd":   ("vdd",         "fd_deg"),
    "xrfo":   ("vdd",         "fo_deg"),
    "xrmd":   ("md_deg",      "vss"),
    "xrmo":   ("mo_deg",      "vss"),
    "xrpx":   ("vdd",         "x_load"),
    "xrpz":   ("vdd",         "z_load"),
    "xrz":    ("drive",       "comp"),
    "xcc":    ("comp",        "vss"),
    "xcd":    ("drive",       "vss"),
}

# --------------------------------------------------------------------------
# Rows of one DDCC+, bottom up
# --------------------------------------------------------------------------
# Group kinds: res (strips side by side, the first end of each at the top),
# res flipped (the second end at the top), res bare (no dummies), pair (two
# devices in A B B A order), centroid (any count in common-centroid order),
# comb (one diffusion around a shared source), single (a ring each),
# isolated (A B B A units in p-wells of their own), mim, and mim below (both
# plates to the channel under the row).
#
# A section is a row drawn upside down under a second row, so the strips of
# both face one channel. Each input pair sits in a section with its tails,
# Rs and Rs capacitor, so the pair-source nets never leave that channel.
# Resistors that would make a row tall go to the bottom row, and the rows
# of the fold, mirror and X stage follow the order of their nets, so that
# every signal trunk spans as few rows as it can.
DDCC_ROWS = [
    [("res flipped", ["xrpx", "xrpz"]), ("res flipped", ["xrfd", "xrfo"]),
     ("res flipped", ["xrpb", "xrpc", "xrpl"]), ("res flipped", ["xrpcb"]),
     ("res", ["xrcb"]), ("res", ["xrmd", "xrmo"])],
    [("single", ["xmb", "xmsb"]), ("comb", ["xmspc"]), ("single", ["xncb", "xnlb"])],
    [("centroid", ["xppb", "xppc", "xppl"]), ("single", ["xppcb"])],
    ("section", [("pair", ["xmt1", "xmt2"]), ("res flipped", ["xrsa"])],
                [("isolated", ["xm1", "xm2"])]),
    [("pair", ["xpfd", "xpfo"])],
    [("pair", ["xnmd", "xnmo"]), ("res bare", ["xrz"]), ("mim", ["xcc", "xcd"])],
    [("pair", ["xpcd", "xpco"])],
    ("section", [("pair", ["xmt3", "xmt4"]), ("res flipped", ["xrsb"])],
                [("isolated", ["xm3", "xm4"])]),
    [("comb", ["xnl8", "xnl9"]), ("pair", ["xn8", "xn9"]), ("pair", ["xnc9", "xnc8"])],
    [("pair", ["xppz", "xppx"])],
]

# ddcc_allpass has a shorter pbias resistor, so it leaves the group of three
ALLPASS_ROWS = [
    [("res flipped", ["xrpx", "xrpz"]), ("res flipped", ["xrfd", "xrfo"]),
     ("res flipped", ["xrpc", "xrpl"]), ("res flipped", ["xrpb"]), ("res flipped", ["xrpcb"]),
     ("res", ["xrcb"]), ("res", ["xrmd", "xrmo"])],
] + DDCC_ROWS[1:]

# y1 of DDCC3 is the notch node, so pair A goes on top next to the ports,
# where the notch trunk is shortest.
HIGHPASS_ROWS = [
    [("res flipped", ["xrpx", "xrpz"]), ("res flipped", ["xrfd", "xrfo"]), ("res flipped", ["xrpb", "xrpc", "xrpl"]),
     ("res flipped", ["xrpcb"]), ("res", ["xrcb"])],
    [("centroid", ["xppb", "xppc", "xppl"]), ("single", ["xppcb", "xncb", "xnlb"])],
    [("res bare", ["xrz"]), ("mim", ["xcc"]), ("res flipped", ["xrmd", "xrmo"]), ("comb", ["xmb", "xmsb", "xmspc"])],
    [("pair", ["xpfd", "xpfo"])],
    [("pair", ["xnmd", "xnmo"])],
    [("pair", ["xpcd", "xpco"])],
    ("section", [("comb", ["xmt3", "xmt4"]), ("res flipped", ["xrsb"])],
                [("isolated", ["xm3", "xm4"])]),
    [("comb", ["xnl8", "xnl9"]), ("pair", ["xn8", "xn9"]), ("pair", ["xnc9", "xnc8"])],
    [("pair", ["xppz", "xppx"])],
    ("section", [("comb", ["xmt1", "xmt2"]), ("res flipped", ["xrsa"])],
                [("isolated", ["xm1", "xm2"])]),
]

DDCC_PORTS = ["y1", "y2", "y3", "x", "z", "ibias", "vdd", "vss"]

CORE_NETS = {
    "xr1":    ("notch", "vcm"),
    "xr2":    ("allpass", "vcm"),
    "xr3":    ("highpass", "vcm"),
}
RESISTOR_PORTS = ["notch", "allpass", "highpass", "vcm", "vss"]

# Core instances: DDCC+ ports in the order above
CORE_DDCC = [
    ("xddcc1", "ddcc_notch",    ["vin", "bp", "vcm", "notch", "lp", "ibias1", "vdd", "vss"]),
    ("xddcc2", "ddcc_allpass",  ["bp", "vin", "bp", "allpass", "lp", "ibias2", "vdd", "vss"]),
    ("xddcc3", "ddcc_highpass", ["notch", "lp", "vcm", "highpass", "bp", "ibias3", "vdd", "vss"]),
]
# DDCC1 and DDCC3 side by side with their spines together, the resistors
# above the gap between them, and DDCC2 above DDCC1 with its spine next to
# the resistors.
CORE_FLOORPLAN = [("xddcc1", "lower"), ("xddcc3", "lower mirrored"), ("xres", "upper centre"), ("xddcc2", "upper left")]
# Core tracks from the lower tier up. A supply or bias track lies between
# every two signal tracks, so that they do not couple. allpass reaches only
# the upper tier, so its track is the nearest to it.
CORE_PORTS = ["highpass", "vss", "notch", "ibias1", "lp", "vcm", "bp", "ibias3", "vin", "vdd", "allpass", "ibias2"]

# Nets nearest the devices in every channel, so their stubs are the shortest
QUIET_NETS = ["x", "y1", "y2", "y3", "pair_a1", "pair_a2", "pair_b1", "pair_b2", "fold_out", "fold_diode", "mirror"]

# Nets that get an empty track between them and each other
SIGNAL_NETS = ["x", "z", "y1", "y2", "y3"]

# Trunks with an empty column on each side
ALONE_NETS = ["x", "fold_out", "fold_diode"]

# Trunk order at a block's spine, from the rows outwards. Nets not listed follow.
SPINE_ORDER = ["x", "z", "drive", "fold_out", "fold_diode", "pair_a1", "pair_a2", "pair_b1", "pair_b2",
               "y1", "y2", "y3", "mirror", "x_cas", "z_cas", "x_lim", "z_lim", "comp", "x_load", "z_load",
               "notch", "allpass", "highpass", "vcm"]

# --------------------------------------------------------------------------
# Layers
# --------------------------------------------------------------------------
DNWELL = (64, 18)
NWELL  = (64, 20)
TAP    = (65, 44)
NSDM   = (93, 44)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
LABEL  = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# --------------------------------------------------------------------------
# Wiring rules, in nm
# --------------------------------------------------------------------------
STUB         = 230      # met1, as the generators' strips
JUMPER       = 500      # met1 between two resistor heads
PAD1         = 320      # met1 and met2 around a via1
PAD2         = 370      # met2 around a via2
PAD3         = 400      # met3 around a via2
PAD3_STACK   = 500      # met3 between a via2 and a via3, for its area
PAD4         = 400      # met4 around a via3
TRACK        = 320      # met2
TRACK_PITCH  = 700
TRUNK        = 400      # met3
TRUNK_PITCH  = 1400
TRUNK_GAP    = 1500     # met3 end to end in one column
CHANNEL_GAP  = 800      # ring edge to the first track
CELL_GAP     = 1800     # between rings not shared, keeps n-wells 1.27 um apart
ROW_GAP      = 1500
WELL_MARGIN  = 2500     # ring edge to the outside of the n-well ring
CAP_MARGIN   = 1000     # keeps the via stacks 1.34 um from the MIM's bottom plate
DNW_GAP      = 6600     # deep n-well spacing is 6.3 um
WELL_GAP     = 500      # guard ring to n-well
WELL_STRIP   = 1430     # n-well between two p-wells, as wide as the ring
BLOCK_GAP    = 5000
SECTION_SHIFT = 8000    # largest shift of a section's lower row
CORE_TRACK_PITCH = 1400


def um(value):
    return int(round(value * 1000))


def box(cell, spec, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, spec, x, y, width, height=None):
    height = width if height is None else height
    box(cell, spec, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def via1(cell, x, y):
    centred(cell, MET1, x, y, PAD1)
    centred(cell, VIA1, x, y, 150)
    centred(cell, MET2, x, y, PAD1)


def via2(cell, x, y):
    centred(cell, MET2, x, y, PAD2)
    centred(cell, VIA2, x, y, 200)
    centred(cell, MET3, x, y, PAD3)


def via3(cell, x, y):
    centred(cell, MET3, x, y, PAD3_STACK)
    centred(cell, VIA3, x, y, 200)
    centred(cell, MET4, x, y, PAD4)


def stub(cell, x, y, track_y):
    """A met1 stub from a terminal at y to a via1 on the track at track_y."""
    centred(cell, MET1, x, (y + track_y) // 2, STUB, abs(track_y - y))
    via1(cell, x, track_y)


def label(cell, spec, x, y, text):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABEL[spec])).insert(db.Text(text, db.Trans(x, y)))


# --------------------------------------------------------------------------
# Generated devices
# --------------------------------------------------------------------------
def generate(requests):
    """Draw every requested device with Magic and read them into one layout."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    for old in DEVICES.glob("*.gds"):
        old.unlink()
    lines = [f"{name} {generator} {params}" for name, (generator, params) in sorted(requests.items())]
    (DEVICES / "devices.txt").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
               str(ROOT / "layout" / "devices.tcl"), str(DEVICES)]
    with open(DEVICES / "magic.log", "w") as log:
        subprocess.run(command, cwd=DEVICES, stdout=log, stderr=subprocess.STDOUT, check=True)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in requests:
        path = DEVICES / f"{name}.gds"
        if not path.exists():
            sys.exit(f"Magic did not write {path}, see {DEVICES / 'magic.log'}")
        layout.read(str(path))
    return layout


def shapes_of(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


class Device:
    """Terminals of one generated cell, read from its own shapes."""

    def __init__(self, layout, name):
        self.cell = layout.cell(name)
        taps = shapes_of(self.cell, TAP)
        if not taps:
            # a MIM: top plate and the bottom plate's contact strip, both met4
            plates = sorted(shapes_of(self.cell, MET4), key=lambda shape: shape.left)
            self.ring, self.ring_width = self.cell.bbox(), 0
            self.top_plate, self.bottom_plate = plates
            return
        self.ring = db.Box()
        for tap in taps:
            self.ring += tap
        self.ring_width = min(min(tap.width(), tap.height()) for tap in taps)
        metal = shapes_of(self.cell, MET1)
        inside = [shape for shape in metal
                  if shape.left > self.ring.left + self.ring_width and shape.right < self.ring.right - self.ring_width]
        self.left_side = min((shape for shape in metal if shape not in inside), key=lambda shape: shape.left)
        tall = max(shape.height() for shape in inside)
        strips = [shape for shape in inside if shape.height() == tall]
        if any(shape.width() < shape.height() for shape in strips):
            strips = [shape for shape in strips if shape.width() < shape.height()]
        self.strips = sorted(strips, key=lambda shape: shape.left)
        self.gates = sorted((shape for shape in inside if shape not in self.strips), key=lambda shape: shape.left)
        self.top_pads = [pad for pad in self.strips if pad.center().y > 0]
        self.bottom_pads = [pad for pad in self.strips if pad.center().y < 0]


# --------------------------------------------------------------------------
# Cells of a row
# --------------------------------------------------------------------------
class Cell:
    """One generated device and the net on each of its terminals.

    A MOSFET lists its strips from left to right and the gate of each finger,
    a resistor array the top and bottom net of each strip, a MIM its plates.
    A tied cell has every terminal on its bulk net, joined inside the cell.
    """

    def __init__(self, name, generator, params, bulk, strips=(), gates=(), tops=(), bottoms=(),
                 isolated=False, plates=None, plates_below=False, tied=False):
        self.name = name
        self.generator = generator
        self.params = params
        self.bulk = bulk
        self.strips = list(strips)
        self.gates = list(gates)
        self.tops = list(tops)
        self.bottoms = list(bottoms)
        self.isolated = isolated
        self.plates = plates
        self.plates_below = plates_below
        self.tied = tied


def mos(generator, width, length, strips, gates, bulk, isolated=False, tied=False):
    fingers = len(gates)
    if len(strips) != fingers + 1:
        raise ValueError(f"{fingers} fingers need {fingers + 1} strips")
    name = f"{generator[:4]}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    params = f"w {width:g} l {length:g} nf {fingers} botc 0 viagl 100 viagr 100"
    return Cell(name, generator, params, bulk, strips=strips, gates=gates, isolated=isolated, tied=tied)


class Circuit:
    """Sizes and nets of one DDCC+, and the cells that draw its groups."""

    def __init__(self, mosfets, resistors, capacitors, nets, leave=()):
        self.mosfets = {device: size for device, size in mosfets.items() if device not in leave}
        self.resistors = {device: size for device, size in resistors.items() if device not in leave}
        self.capacitors = {device: size for device, size in capacitors.items() if device not in leave}
        self.nets = nets

    def finger(self, device):
        generator, width, length, units, fingers = self.mosfets[device]
        return generator, round(width / (units * fingers), 4), length

    def common_finger(self, devices):
        sizes = {self.finger(device) for device in devices}
        if len(sizes) != 1:
            raise ValueError(f"{', '.join(devices)} differ in finger size: {sizes}")
        return sizes.pop()

    def units(self, device):
        return self.mosfets[device][3]

    def abba(self, first, second):
        """Units of two matched devices in A B B A order, A B for one unit each."""
        units = self.units(first)
        if self.units(second) != units:
            raise ValueError(f"{first} and {second} differ in units")
        return [first, second] * (units % 2) + [first, second, second, first] * (units // 2)

    def check_units(self, order):
        for device in set(order):
            if order.count(device) != self.units(device):
                raise ValueError(f"{device} has {self.units(device)} units, the order places {order.count(device)}")

    def dummy(self, devices, bulk):
        sizes = {self.finger(device) for device in devices}
        if len({(generator, length) for generator, _, length in sizes}) != 1:
            raise ValueError(f"{', '.join(devices)} differ in finger length: {sizes}")
        # as wide as the widest finger, so no unit stands at the group's edge
        generator, width, length = max(sizes, key=lambda size: size[1])
        return mos(generator, width, length, [bulk, bulk], [bulk], bulk)

    def interdigitated(self, order, bulk):
        """One diffusion of two-finger units around shared source strips, a dummy unit at each end."""
        devices = sorted(set(order))
        generator, width, length = self.common_finger(devices)
        sources = {self.nets[device][2] for device in devices}
        if len(sources) != 1 or any(self.mosfets[device][4] != 2 for device in devices):
            raise ValueError(f"{', '.join(devices)} need one source and two fingers a unit")
        source = sources.pop()
        strips = [source, bulk, source]
        gates = [bulk, bulk]
        for device in order:
            drain, gate, _, _ = self.nets[device]
            strips += [drain, source]
            gates += [gate, gate]
        strips += [bulk, source]
        gates += [bulk, bulk]
        return [mos(generator, width, length, strips, gates, bulk)]

    def separate(self, order, bulk):
        """A cell a unit with its source on the outer strips, a dummy finger at each end."""
        self.check_units(order)
        cells = [self.dummy(order, bulk)]
        for device in order:
            generator, width, length = self.finger(device)
            drain, gate, source, _ = self.nets[device]
            fingers = self.mosfets[device][4]
            strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
            cells.append(mos(generator, width, length, strips, [gate] * fingers, bulk))
        return cells + [self.dummy(order, bulk)]

    def has(self, device):
        return device in self.mosfets or device in self.resistors or device in self.capacitors

    def present(self, devices):
        return [device for device in devices if self.has(device)]

    def capacitor_cells(self, devices, below=False):
        return [([self.capacitor(device, below)], False) for device in self.present(devices)]

    def matched(self, order, bulk):
        """One group of matched devices: a shared guard ring where every body is
        on the ring's net, else a ring of its own for each."""
        if all(self.nets[device][3] == bulk for device in order):
            # Abutted rings of unequal height put their contacts out of step,
            # so units of unequal width keep a ring each.
            return self.separate(order, bulk), len({self.finger(device) for device in order}) == 1
        return [self.single(device) for device in order], False

    def singles(self, devices):
        """Devices each in a guard ring of their own, such as PMOS with the body on the source."""
        return [([self.single(device)], False) for device in devices]

    def single(self, device):
        """Every unit of a device as fingers of one cell."""
        generator, width, length = self.finger(device)
        drain, gate, source, body = self.nets[device]
        fingers = self.units(device) * self.mosfets[device][4]
        strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        return mos(generator, width, length, strips, [gate] * fingers, body)

    def isolated(self, order):
        """Units in p-wells of their own, each well on its source, and a dummy unit at each end.

        A p-well costs its junction to the deep n-well on the source, so the
        dummies stand in wells of their own instead of inside the units. A
        dummy is tied to vdd in the cell, as is the deep n-well around it.
        """
        generator, width, length = self.common_finger(order)
        fingers = self.mosfets[order[0]][4]
        if fingers % 2:
            raise ValueError(f"{order[0]} needs an even finger count for its source on both ends")
        dummy = mos(generator, width, length, ["vdd"] * (fingers + 1), ["vdd"] * fingers, "vdd", isolated=True,
                    tied=True)
        units = []
        for device in order:
            drain, gate, source, body = self.nets[device]
            strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
            units.append(mos(generator, width, length, strips, [gate] * fingers, body, isolated=True))
        return [dummy] + units + [dummy]

    def resistor_group(self, order, dummies=True, flip=False):
        """Strips side by side in one guard ring, a shorted dummy at each end.

        A resistor of several strips in series is a meander of neighbours.
        Two of them split the first around the second (A B B A), and an even
        count brings both ends of each to the top. flip swaps the two ends of
        every strip.
        """
        sizes = {self.resistors[device] for device in order}
        if len(sizes) != 1:
            raise ValueError(f"{', '.join(order)} differ in size")
        kind, length, count = sizes.pop()
        chains = {}
        for device in order:
            nodes = [self.nets[device][0]] + [f"{device}_{k}" for k in range(1, count)] + [self.nets[device][1]]
            chains[device] = [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
                              for k in range(count)]
            if flip:
                chains[device] = [(bottom, top) for top, bottom in chains[device]]
        if len(order) == 2 and count % 2 == 0:
            first, second = chains[order[0]], chains[order[1]]
            ends = first[:count // 2] + second + first[count // 2:]
        else:
            ends = [end for device in order for end in chains[device]]
        return [resistor_array((kind, length), ends, dummies)]

    def capacitor(self, device, below=False):
        width, length = self.capacitors[device]
        name = f"mim_w{width:g}_l{length:g}".replace(".", "p")
        return Cell(name, "cap_mim_m3_1", f"w {width:g} l {length:g}", None, plates=self.nets[device],
                    plates_below=below)

    def ring_net(self, device):
        return "vss" if self.mosfets[device][0].startswith("nfet") else "vdd"

    def groups(self, specs):
        """The groups of one row of the table, skipping devices the circuit lacks."""
        row = []
        for kind, devices in specs:
            devices = self.present(devices)
            if not devices:
                continue
            if kind == "res":
                row.append((self.resistor_group(devices), False))
            elif kind == "res flipped":
                row.append((self.resistor_group(devices, flip=True), False))
            elif kind == "res bare":
                row.append((self.resistor_group(devices, dummies=False), False))
            elif kind == "pair":
                row.append(self.matched(self.abba(*devices), self.ring_net(devices[0])))
            elif kind == "centroid":
                row.append(self.matched(centroid({device: self.units(device) for device in devices}),
                                        self.ring_net(devices[0])))
            elif kind == "comb":
                row.append((self.interdigitated(centroid({device: self.units(device) for device in devices}), "vss"), True))
            elif kind == "single":
                row += self.singles(devices)
            elif kind == "isolated":
                row.append((self.isolated(self.abba(*devices)), False))
            elif kind in ("mim", "mim below"):
                row += self.capacitor_cells(devices, below=kind == "mim below")
            else:
                raise ValueError(f"unknown group kind {kind}")
        return row

    def rows(self, table):
        rows = []
        for entry in table:
            if isinstance(entry, tuple) and entry[0] == "section":
                rows.append(Section(self.groups(entry[1]), self.groups(entry[2])))
            else:
                rows.append(self.groups(entry))
        named = {device for entry in table for specs in (entry[1:] if isinstance(entry, tuple) else [entry])
                 for _, devices in specs for device in devices}
        missing = sorted((set(self.mosfets) | set(self.resistors) | set(self.capacitors)) - named)
        if missing:
            raise ValueError(f"no row places {', '.join(missing)}")
        return [row for row in rows if row]


def resistor_array(size, ends, dummies=True):
    kind, length = size
    tops = [top for top, _ in ends]
    bottoms = [bottom for _, bottom in ends]
    if dummies:
        tops = ["vss"] + tops + ["vss"]
        bottoms = ["vss"] + bottoms + ["vss"]
    name = f"res{kind}_l{length:g}_nx{len(tops)}".replace(".", "p")
    params = f"l {length:g} nx {len(tops)} viagl 100 viagr 100"
    return Cell(name, f"res_high_po_{kind}", params, "vss", tops=tops, bottoms=bottoms)


def links(cells, ports):
    """Nets other than ports that join two neighbouring strips of one resistor array and nothing else.

    They get a met1 jumper between the two heads instead of a track.
    """
    count = {}
    for cell in cells:
        for net in cell.strips + cell.gates + cell.tops + cell.bottoms + [cell.bulk] + list(cell.plates or []):
            count[net] = count.get(net, 0) + 1
        for nets in (cell.tops, cell.bottoms):
            for first, second in zip(nets, nets[1:]):
                if first == second:
                    count[first] = count.get(first, 0) - 2 + 1000
    return {net for net, total in count.items() if total == 1000 and net not in ports}


def centroid(counts):
    """A palindromic order of units, so every device has its centroid in the middle."""
    left = []
    halves = {name: count // 2 for name, count in counts.items()}
    while any(halves.values()):
        for name in counts:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


def tiers(rows):
    """Every row of a block with whether it is drawn upside down."""
    for entry in rows:
        if isinstance(entry, Section):
            yield entry.below, True
            yield entry.above, False
        else:
            yield entry, False


class Section:
    """Two rows around one channel, the lower one drawn upside down."""

    def __init__(self, below, above):
        self.below = below
        self.above = above

    def __bool__(self):
        return bool(self.below or self.above)


def resistor_rows():
    core = Circuit({}, CORE_RESISTORS, {}, CORE_NETS)
    return [[(core.resistor_group(["xr1", "xr2"]), False), (core.resistor_group(["xr3"]), False)]]


# --------------------------------------------------------------------------
# Blocks: rows wired through met2 tracks to met3 trunks at the right
# --------------------------------------------------------------------------
class Block:

    def __init__(self, layout, name, devices, ports):
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.port_names = ports
        self.y = 0
        self.right = 0
        self.taps = []          # (net, x, y) on met2 tracks

    def place(self, rows):
        """Rows bottom up, each ending at the same right edge next to the spine."""
        self.right = max(self.arrange(row)[1] for row, _ in tiers(rows))
        for entry in rows:
            if isinstance(entry, Section):
                self.place_tiers([(entry.below, True), (entry.above, False)])
            else:
                self.place_tiers([(entry, False)])

    def arrange(self, row):
        """x of every cell in a row of groups, and the row's width."""
        positions = []
        x = None
        for cells, shared in row:
            for index, cell in enumerate(cells):
                device = self.devices[cell.name]
                margin = WELL_MARGIN if cell.isolated else 0
                if x is None:
                    x = -device.ring.left + margin
                else:
                    previous_cell, previous, previous_x = positions[-1]
                    if cell.isolated and index > 0:
                        step = 2 * WELL_GAP + WELL_STRIP
                    elif cell.isolated:
                        step = DNW_GAP + 2 * margin
                    elif shared and index > 0:
                        step = -device.ring_width
                    else:
                        step = CELL_GAP + (WELL_MARGIN if previous_cell.isolated else 0)
                    x = previous_x + previous.ring.right - device.ring.left + step
                positions.append((cell, device, x))
        cell, device, x = positions[-1]
        return positions, x + device.ring.right + (WELL_MARGIN if cell.isolated else 0)

    def place_tiers(self, stack):
        """Rows stacked bottom up with one channel of tracks below, between and above them.

        A cell's strips face the channel below it, or the one above in a row
        drawn upside down, and its gates and guard ring tap face the other.
        Nets of one row only run nearest that row, quiet nets first.
        """
        sides = []
        channels = [([], []) for _ in range(len(stack) + 1)]     # nets from the row below, from the row above
        for index, (row, flipped) in enumerate(stack):
            positions, width = self.arrange(row)
            jumpers = links([cell for cell, _, _ in positions], self.port_names)
            for cell, _, _ in positions:
                if cell.tied:
                    channels[index + (0 if flipped else 1)][1 if flipped else 0].append(cell.bulk)
                    continue
                strip_side = cell.strips + cell.bottoms + ([cell.bulk] if cell.isolated else [])
                gate_side = cell.gates + cell.tops + ([cell.bulk] if cell.bulk and not cell.isolated else [])
                if cell.plates:
                    strip_side.append(cell.plates[1])
                    (strip_side if cell.plates_below else gate_side).append(cell.plates[0])
                if cell.isolated:
                    if flipped:
                        sys.exit(f"{cell.name}: isolated cells need their n-tap above the row")
                    gate_side.append("vdd")
                down, up = (gate_side, strip_side) if flipped else (strip_side, gate_side)
                channels[index][1].extend(net for net in down if net not in jumpers)
                channels[index + 1][0].extend(net for net in up if net not in jumpers)
            margin = max([WELL_MARGIN if cell.isolated else CAP_MARGIN if cell.plates else 0
                          for cell, _, _ in positions])
            sides.append((row, flipped, positions, self.right - width, jumpers, margin))

        quiet = lambda net: QUIET_NETS.index(net) if net in QUIET_NETS else len(QUIET_NETS)
        orders = []
        for below, above in channels:
            below, above = list(dict.fromkeys(below)), list(dict.fromkeys(above))
            # Nets of both rows that are not quiet run with those of the lower
            # row, so the quiet ones have no neighbour but each other.
            lower = sorted((net for net in below if net not in above or net not in QUIET_NETS), key=quiet)
            shared = sorted((net for net in below if net in above and net in QUIET_NETS), key=quiet)
            upper = sorted((net for net in above if net not in below), key=quiet, reverse=True)
            # an empty track on each side of the nets that both rows share
            # keeps them apart from the others
            if shared:
                shared = ([None] if lower else []) + shared + ([None] if upper else [])
            order = lower + shared + upper
            # two signal tracks never run side by side, and x has no neighbour
            for k in range(len(order) - 1, 0, -1):
                if (order[k] in SIGNAL_NETS and order[k - 1] in SIGNAL_NETS
                        or "x" in (order[k], order[k - 1]) and None not in (order[k], order[k - 1])):
                    order.insert(k, None)
            orders.append(order)

        track_y = [{} for _ in channels]
        y = self.y + TRACK_PITCH * len(orders[0]) + CHANNEL_GAP
        for k, net in enumerate(orders[0]):
            if net:
                track_y[0][net] = self.y + TRACK_PITCH * (k + 1)
        placed = []
        top = y
        for index, (row, flipped, positions, offset, jumpers, margin) in enumerate(sides):
            bottom = y + margin
            height = max(device.ring.height() for _, device, _ in positions)
            cells = []
            for cell, device, x in positions:
                terminals = (len(cell.strips), len(cell.gates), len(cell.tops), len(cell.bottoms))
                drawn = (0, 0, 0, 0) if cell.plates else (
                    len(device.strips) if cell.strips else 0, len(device.gates) if cell.gates else 0,
                    len(device.top_pads) if cell.tops else 0, len(device.bottom_pads) if cell.bottoms else 0)
                if terminals != drawn:
                    sys.exit(f"{cell.name}: the generator drew {drawn} terminals, the row wires {terminals}")
                if flipped:
                    trans = db.Trans(db.Trans.M0, x + offset, bottom + height + device.ring.bottom)
                else:
                    trans = db.Trans(x + offset, bottom - device.ring.bottom)
                cells.append((cell, device, trans))
            top = max((trans * device.ring).top for _, device, trans in cells)
            placed.append((row, flipped, cells, jumpers, margin, top))
            start = top + margin + CHANNEL_GAP
            following = orders[index + 1]
            for k, net in enumerate(following):
                if net:
                    track_y[index + 1][net] = start + TRACK_PITCH * k
            y = start + TRACK_PITCH * (len(following) - 1) + CHANNEL_GAP if following else start

        # A quiet gate net whose devices are lower than the top row runs just
        # above them, over the taller cells on m2, instead of up long stubs.
        row, flipped, cells, jumpers, margin, top = placed[-1]
        if not flipped:
            heights = {}
            for cell, device, trans in cells:
                for net in cell.gates + cell.tops:
                    lift = (trans * device.ring).top + (WELL_MARGIN if cell.isolated else 0)
                    heights[net] = max(heights.get(net, lift), lift)
            local = [net for net in orders[-1] if net in QUIET_NETS and heights.get(net, top) < top - um(3)]
            upper = [net for net in orders[-1] if net not in local]
            for k, net in enumerate(upper):
                if net:
                    track_y[-1][net] = top + margin + CHANNEL_GAP + TRACK_PITCH * k
            for k, net in enumerate(local):
                track_y[-1][net] = max(heights[net] for net in local) + CHANNEL_GAP + 2 * TRACK_PITCH * k
            self.y = top + margin + CHANNEL_GAP + TRACK_PITCH * len(upper) + ROW_GAP
        else:
            self.y = top + margin + CHANNEL_GAP + TRACK_PITCH * len(orders[-1]) + ROW_GAP

        tracks = [((track_y[index + 1], track_y[index]) if flipped else (track_y[index], track_y[index + 1]))
                  for index, (_, flipped, _, _, _, _) in enumerate(placed)]
        if len(placed) == 2 and placed[0][1]:
            self.clear_stubs(placed, tracks)

        for (row, flipped, cells, jumpers, margin, top), (strip_y, gate_y) in zip(placed, tracks):
            for cell, device, trans in cells:
                self.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
            for groups, _ in row:
                rings = [trans * device.ring for cell, device, trans in cells if cell in groups and cell.isolated]
                if rings:
                    self.isolate(rings, gate_y["vdd"])
            for cell, device, trans in cells:
                if cell.plates:
                    top_y = strip_y if cell.plates_below else gate_y
                    self.capacitor(device, trans, top_y[cell.plates[0]], strip_y[cell.plates[1]], cell.plates)
            stubs, jumps, patches = self.connections(row, cells, jumpers, strip_y, gate_y)
            for shape, track, net in stubs:
                self.tap(shape, track, net)
            for left, middle, right in jumps:
                box(self.cell, MET1, left, middle - JUMPER // 2, right, middle + JUMPER // 2)
            for patch in patches:
                box(self.cell, MET1, patch.left, patch.bottom, patch.right, patch.top)

    def connections(self, row, cells, jumpers, strip_y, gate_y):
        """Stubs (terminal, track, net), head jumpers (x, y, x) and met1 patches of one row."""
        stubs, jumps, patches = [], [], []
        tapped = set()
        for cell, device, trans in cells:
            if cell.plates:
                continue
            if cell.tied:
                # every gate pad to the strips on both sides, the first strip to the ring
                for pad, left, right in zip(device.gates, device.strips, device.strips[1:]):
                    patches.append(trans * db.Box(left.left, left.top - 200, right.right, pad.top))
                side, first = device.left_side, device.strips[0]
                patches.append(trans * db.Box(side.left, first.top - 200, first.right, first.top))
                stubs.append((trans * side, gate_y[cell.bulk], cell.bulk))
                continue
            for net, strip in zip(cell.strips, device.strips):
                stubs.append((trans * strip, strip_y[net], net))
            for net, pad in zip(cell.gates, device.gates):
                stubs.append((trans * pad, gate_y[net], net))
            for nets, pads, track in ((cell.tops, device.top_pads, gate_y), (cell.bottoms, device.bottom_pads, strip_y)):
                for k, (net, pad) in enumerate(zip(nets, pads)):
                    if net not in jumpers:
                        stubs.append((trans * pad, track[net], net))
                    elif k + 1 < len(nets) and nets[k + 1] == net:
                        first, second = (trans * pad).center(), (trans * pads[k + 1]).center()
                        jumps.append((first.x // 10 * 10, first.y // 10 * 10, second.x // 10 * 10))
            # one tap for each group of shared guard rings
            group = next(index for index, (groups, _) in enumerate(row) if cell in groups)
            shared = row[group][1] and not cell.isolated
            if not shared or group not in tapped:
                stubs.append((trans * device.left_side, (strip_y if cell.isolated else gate_y)[cell.bulk], cell.bulk))
                tapped.add(group)
        return stubs, jumps, patches

    def clear_stubs(self, placed, tracks):
        """Shift the upside-down row of a section left until its stubs clear those of the row above.

        Stubs of the two rows meet in the shared channel, and two that pass
        or end on one track need 0.46 um between their centres for the
        via pads.
        """
        (below, _, below_cells, below_jumpers, _, _), (above, _, above_cells, above_jumpers, _, _) = placed
        channel_y = set(tracks[0][0].values())
        lower = [(shape.center().x, track) for shape, track, _ in
                 self.connections(below, below_cells, below_jumpers, *tracks[0])[0] if track in channel_y]
        upper = [(shape.center().x, track) for shape, track, _ in
                 self.connections(above, above_cells, above_jumpers, *tracks[1])[0] if track in channel_y]
        for shift in range(0, SECTION_SHIFT, 10):
            if all(abs(x - shift - other) >= PAD1 + 140 or track < other_track
                   for x, track in lower for other, other_track in upper):
                break
        else:
            sys.exit(f"{self.cell.name}: no shift clears the stubs of a section")
        placed[0] = placed[0][:2] + ([(cell, device, db.Trans(-shift, 0) * trans) for cell, device, trans in below_cells],) + placed[0][3:]

    def tap(self, shape, track_y, net):
        """A stub from the edge of a terminal that faces its track."""
        x = shape.center().x
        self.stub(x, shape.top if track_y > shape.top else shape.bottom, track_y, net)

    def stub(self, x, y, track_y, net):
        stub(self.cell, x, y, track_y)
        self.taps.append((net, x, track_y))

    def capacitor(self, device, trans, top_y, bottom_y, nets):
        """Each plate on met4 to a via3 and via2 stack on its track."""
        plate = trans * device.top_plate
        strip = trans * device.bottom_plate
        for shape, track_y, net in ((plate, top_y, nets[0]), (strip, bottom_y, nets[1])):
            cx = shape.center().x // 10 * 10
            # the strap's end lies on the grid and inside the plate
            end = shape.top // 10 * 10 if track_y > shape.top else -(-shape.bottom // 10) * 10
            centred(self.cell, MET4, cx, (end + track_y) // 2, PAD4, abs(track_y - end))
            via3(self.cell, cx, track_y)
            via2(self.cell, cx, track_y)
            self.taps.append((net, cx, track_y))

    def isolate(self, rings, vdd_y):
        """One deep n-well around nfets whose own guard rings tap their p-wells.

        An n-well ring closes the deep n-well, and n-well strips between
        the cells split it into one p-well a cell.
        """
        cell = self.cell
        wells = db.Region()
        for ring in rings:
            wells.insert(ring.enlarged(db.Vector(WELL_GAP, WELL_GAP)))
        inner = wells.bbox()
        well = inner.enlarged(db.Vector(um(1.03), um(1.03)))
        outer = well.enlarged(db.Vector(um(0.4), um(0.4)))
        box(cell, DNWELL, well.left, well.bottom, well.right, well.top)
        cell.shapes(cell.layout().layer(*NWELL)).insert(db.Region(outer) - wells)

        # The n-tap has met1 only at its right end, so that the gate stubs
        # can cross it on met1 and the p-well tap stays clear at the left.
        tap_y = (inner.top + outer.top) // 2
        left, right = inner.left + um(0.3), inner.right - um(0.3)
        box(cell, TAP, left, tap_y - 85, right, tap_y + 85)
        box(cell, NSDM, left - 125, tap_y - 210, right + 125, tap_y + 210)
        box(cell, LI, left, tap_y - 85, right, tap_y + 85)
        count = (right - left - 2 * 120 - 170) // 340 + 1
        for k in range(count):
            centred(cell, LICON, left + 205 + 340 * k, tap_y, 170)
        end = left + 205 + 340 * (count - 1)
        centred(cell, MCON, end, tap_y, 170)
        centred(cell, MET1, end, tap_y, 290, 230)
        self.stub(end, tap_y, vdd_y, "vdd")

    def wire(self, ports, labels):
        """Run each track to its net's trunk; the ports' trunks run up to the block's top.

        A net on one track alone, within one channel, gets no trunk.
        """
        cell = self.cell
        tracks = {}
        for net, x, y in self.taps:
            tracks.setdefault((net, y), []).append(x)
        rows_of = {}
        for net, y in tracks:
            rows_of.setdefault(net, []).append(y)
        local = [net for net, ys in rows_of.items() if len(ys) == 1 and net not in ports]

        # Signal nets take the columns nearest the rows, so their tracks are
        # the shortest. Nets whose spans do not overlap share a column, two
        # signal ports never run side by side, and x and the fold nodes have
        # no neighbour.
        nets = [net for net in rows_of if net not in local]
        nets = sorted(nets, key=lambda net: SPINE_ORDER.index(net) if net in SPINE_ORDER else len(SPINE_ORDER))
        spans = {net: (min(rows_of[net]), self.y if net in ports else max(rows_of[net])) for net in nets}
        signal = [net for net in ports if net in QUIET_NETS or net == "z"]
        columns = []
        column_of = {}

        def clear(k, net):
            low, high = spans[net]
            for j in (k - 1, k, k + 1):
                for other in columns[j] if 0 <= j < len(columns) else []:
                    other_low, other_high = spans[other]
                    apart = j == k or net in signal and other in signal or net in ALONE_NETS or other in ALONE_NETS
                    if apart and not (high + TRUNK_GAP < other_low or low - TRUNK_GAP > other_high):
                        return False
            return True

        for net in nets:
            k = 0
            while not clear(k, net):
                k += 1
            while len(columns) <= k:
                columns.append([])
            columns[k].append(net)
            column_of[net] = k
        spine = self.right + um(2)
        trunk_x = {net: spine + TRUNK_PITCH * k for net, k in column_of.items()}
        for (net, y), xs in tracks.items():
            if net in local:
                box(cell, MET2, min(xs) - PAD1 // 2, y - TRACK // 2, max(xs) + PAD1 // 2, y + TRACK // 2)
                continue
            box(cell, MET2, min(xs) - PAD2 // 2, y - TRACK // 2, trunk_x[net] + PAD2 // 2, y + TRACK // 2)
            via2(cell, trunk_x[net], y)
        self.ports = {}
        for net in nets:
            ys = [y for (name, y) in tracks if name == net]
            low, high = min(ys), max(ys)
            if net in ports:
                high = self.y
                self.ports[net] = (trunk_x[net], high)
            high = max(high, low + um(0.4))     # met3 area
            box(cell, MET3, trunk_x[net] - TRUNK // 2, low - PAD3 // 2, trunk_x[net] + TRUNK // 2, high + PAD3 // 2)
            if labels and net in ports:
                label(cell, MET3, trunk_x[net], high, net)
        return cell


# --------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------
def block_rows():
    notch = Circuit(DDCC_MOSFETS, NOTCH_RESISTORS, NOTCH_CAPACITORS, HIGHPASS_NETS)
    allpass = Circuit(ALLPASS_MOSFETS, ALLPASS_RESISTORS, ALLPASS_CAPACITORS, HIGHPASS_NETS, leave=["xrz"])
    highpass = Circuit(HIGHPASS_MOSFETS, HIGHPASS_RESISTORS, HIGHPASS_CAPACITORS, HIGHPASS_NETS)
    return {"ddcc_notch": notch.rows(DDCC_ROWS), "ddcc_allpass": allpass.rows(ALLPASS_ROWS),
            "ddcc_highpass": highpass.rows(HIGHPASS_ROWS),
            "core_resistors": resistor_rows()}


def draw_blocks(names, labels, blocks_of=None):
    """Generate the devices of every named block, then place and wire those in blocks_of."""
    every = block_rows()
    requests = {}
    for name in names:
        for row, _ in tiers(every[name]):
            for cells, _ in row:
                for cell in cells:
                    requests[cell.name] = (cell.generator, cell.params)
    layout = generate(requests)
    devices = {name: Device(layout, name) for name in requests}
    blocks = {}
    for name in blocks_of or names:
        ports = DDCC_PORTS if name.startswith("ddcc") else RESISTOR_PORTS
        block = Block(layout, name, devices, ports)
        block.place(every[name])
        block.wire(ports, labels)
        blocks[name] = block
    return layout, blocks, devices, every


def clear_shift(placed, trans, block, nets, track_y, signs=(1, -1)):
    """Smallest shift of an upper block whose port trunks pass clear of the lower tier's.

    A lower trunk ends at its core track and an upper one starts at its own,
    so the two can share an x where the lower track is the lower one.
    """
    upper = [(trans * db.Point(px, py), track_y[nets[port]]) for port, (px, py) in block.ports.items()]
    floor = min(point.y for point, _ in upper)
    upper = [(point.x, y) for point, y in upper]
    lower = [(point.x, track_y[ports[port]]) for placed_trans, placed_block, ports in placed
             for port, point in ((port, placed_trans * db.Point(*xy)) for port, xy in placed_block.ports.items())
             if point.y < floor]
    for step in range(0, 10 * TRUNK_PITCH, 10):
        for shift in (step * sign for sign in signs):
            if all(abs(x + shift - other) >= TRUNK + 400 or other_y < y
                   for x, y in upper for other, other_y in lower):
                return shift
    sys.exit("no place for the upper tier's port trunks")


def draw_resistors(core, devices, row, left, bottom, track_y):
    """R1 and R2, then R3, flipped above the core tracks, so that every end runs straight down to its track.

    Neighbouring heads of one chain are joined by jumpers, the dummies by
    jumpers to the guard ring, and the one node that A B B A splits by a
    short track above the array. Returns the x of every end on each net.
    """
    taps = {}
    x = left
    for cells, _ in row:
        cell = cells[0]
        device = devices[cell.name]
        dy = bottom + device.ring.top
        trans = db.Trans(db.Trans.M0, x - device.ring.left, dy)
        core.insert(db.CellInstArray(device.cell.cell_index(), trans))
        jumpers = links([cell], track_y)
        ring = trans * device.ring
        side = trans * device.left_side
        far_y = ring.top + CHANNEL_GAP
        far = {}
        for nets, pads in ((cell.tops, device.top_pads), (cell.bottoms, device.bottom_pads)):
            for k, (net, pad) in enumerate(zip(nets, pads)):
                pad = trans * pad
                centre = pad.center()
                if net == cell.bulk and k in (0, len(nets) - 1):
                    edge = ring.left + device.ring_width // 2 if k == 0 else ring.right - device.ring_width // 2
                    box(core, MET1, min(edge, centre.x), centre.y // 10 * 10 - JUMPER // 2,
                        max(edge, centre.x), centre.y // 10 * 10 + JUMPER // 2)
                elif net in jumpers:
                    if k + 1 < len(nets) and nets[k + 1] == net:
                        following = (trans * pads[k + 1]).center()
                        box(core, MET1, centre.x // 10 * 10, centre.y // 10 * 10 - JUMPER // 2,
                            following.x // 10 * 10, centre.y // 10 * 10 + JUMPER // 2)
                elif nets is cell.tops:
                    stub(core, centre.x, pad.bottom, track_y[net])
                    taps.setdefault(net, []).append(centre.x)
                else:
                    stub(core, centre.x, pad.top, far_y)
                    far.setdefault(net, []).append(centre.x)
        for net, xs in far.items():
            box(core, MET2, min(xs) - PAD1 // 2, far_y - TRACK // 2, max(xs) + PAD1 // 2, far_y + TRACK // 2)
        stub(core, side.center().x, side.bottom, track_y[cell.bulk])
        taps.setdefault(cell.bulk, []).append(side.center().x)
        x = ring.right + CELL_GAP
    return taps


def draw_core():
    layout, blocks, devices, every = draw_blocks(["ddcc_notch", "ddcc_allpass", "ddcc_highpass", "core_resistors"],
                                                 labels=False, blocks_of=["ddcc_notch", "ddcc_allpass", "ddcc_highpass"])
    core = layout.create_cell("core")
    instances = {name: (block, nets) for name, block, nets in CORE_DDCC}

    # The lower tier's tops are aligned under the core tracks, and the upper
    # tier is flipped so that its ports face down onto them.
    top = max(blocks[instances[name][0]].y for name, tier in CORE_FLOORPLAN if tier.startswith("lower"))
    upper = top + 2 * CHANNEL_GAP + CORE_TRACK_PITCH * len(CORE_PORTS)
    track_y = {net: top + CHANNEL_GAP + CORE_TRACK_PITCH * k for k, net in enumerate(CORE_PORTS)}
    placed = []
    spans = {}
    x = 0
    centre = None
    for name, tier in CORE_FLOORPLAN:
        if tier == "upper centre":
            resistors = draw_resistors(core, devices, every["core_resistors"][0], centre // 10 * 10,
                                       upper, track_y)
            for net, xs in resistors.items():
                spans.setdefault(net, []).extend(xs)
            continue
        block_name, nets = instances[name]
        block = blocks[block_name]
        bbox = block.cell.bbox()
        ports = dict(zip(DDCC_PORTS, nets))
        if tier == "lower":
            trans = db.Trans(x - bbox.left, top - block.y)
            x += bbox.width() + BLOCK_GAP
            centre = x - BLOCK_GAP // 2
        elif tier == "lower mirrored":
            trans = db.Trans(db.Trans.M90, x + bbox.right, top - block.y)
            x += bbox.width() + BLOCK_GAP
        else:
            right = centre // 10 * 10 - BLOCK_GAP
            trans = db.Trans(db.Trans.M0, right - bbox.right, upper + block.y)
            trans = db.Trans(clear_shift(placed, trans, block, ports, track_y, signs=(-1,)), 0) * trans
        core.insert(db.CellInstArray(block.cell.cell_index(), trans))
        placed.append((trans, block, ports))

    # port trunks run to the core tracks
    for trans, block, ports in placed:
        for port, (px, py) in block.ports.items():
            net = ports[port]
            point = trans * db.Point(px, py)
            end = track_y[net] + (PAD3 // 2 if track_y[net] > point.y else -PAD3 // 2)
            box(core, MET3, point.x - TRUNK // 2, point.y, point.x + TRUNK // 2, end)
            via2(core, point.x, track_y[net])
            spans.setdefault(net, []).append(point.x)
    for net, xs in spans.items():
        y = track_y[net]
        box(core, MET2, min(xs) - PAD2 // 2, y - TRACK // 2, max(xs) + PAD2 // 2, y + TRACK // 2)
        label(core, MET2, min(xs), y, net)
    return layout, core


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) > 1:
        # one block alone, labelled, for a check of its own
        name = sys.argv[1]
        layout, _, _, _ = draw_blocks([name], labels=True)
        layout.write(str(OUT / f"{name}.gds"))
        return
    layout, core = draw_core()
    layout.write(str(OUT / "core.gds"))


if __name__ == "__main__":
    main()
