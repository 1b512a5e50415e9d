# ==============================================================================
# layout/vdiba.py
# Device rows, channels and capacitors of one VDIBA
# ==============================================================================

import os
import sys
from collections import defaultdict
from itertools import combinations

if "PDK_ROOT" not in os.environ:
    sys.exit("vdiba.py: PDK_ROOT is not set")
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = "build/gds/vdiba.gds"

# ------------------------------------------------------------------------------
# Buffer slices
# ------------------------------------------------------------------------------
# Binary order about the centre slice s1a: every code bit switches units that
# lie symmetrically about it, so the row's centroid stays put.
SLICE_ORDER = ["s8a", "s4a", "s8b", "s4b", "s8c", "s2a", "s8d", "s0a", "s1a",
               "s0b", "s8e", "s2b", "s8f", "s4c", "s8g", "s4d", "s8h"]
SLICE_BIT   = {"0": None, "1": "0", "2": "1", "4": "2", "8": "3"}


def slice_devices():
    devices = []
    for unit in SLICE_ORDER:
        bit = SLICE_BIT[unit[1]]
        prefix = f"X{unit}."
        s1, s2, sl = f"{unit}.s1", f"{unit}.s2", f"{unit}.sl"
        if bit is None:
            devices += [
                (prefix + "XN1", "nmos", 0.5, 6.0, 1, "slice_n", "",    "w z tail vss"),
                (prefix + "XN2", "nmos", 2.0, 1.0, 1, "slice_n", "",    "dref bref tail vss"),
                (prefix + "XL",  "pmos", 1.0, 8.0, 1, "slice_p", "vdd", "w w vdd vdd"),
            ]
            continue
        enable, enable_bar = f"en{bit}", f"en{bit}b"
        devices += [
            (prefix + "XN1", "nmos", 0.5,  6.0, 1, "slice_n", "",    f"w z {s1} vss"),
            (prefix + "XS1", "nmos", 1.0, 0.13, 1, "slice_n", "",    f"{s1} {enable} tail vss"),
            (prefix + "XS2", "nmos", 1.0, 0.13, 1, "slice_n", "",    f"{s2} {enable} tail vss"),
            (prefix + "XN2", "nmos", 2.0,  1.0, 1, "slice_n", "",    f"dref bref {s2} vss"),
            (prefix + "XL",  "pmos", 1.0,  8.0, 1, "slice_p", "vdd", f"w w {sl} vdd"),
            (prefix + "XSL", "pmos", 1.0, 0.13, 1, "slice_p", "vdd", f"{sl} {enable_bar} vdd vdd"),
        ]
    return devices


def enable_nmos(bit):
    code, enable, enable_bar = f"b{bit}", f"en{bit}", f"en{bit}b"
    return [
        (f"XI{bit}c", "nmos", 0.15, 0.13, 1, "signal_n", "", f"{enable_bar} {code} vss vss"),
        (f"XI{bit}d", "nmos", 0.15, 0.13, 1, "signal_n", "", f"{enable_bar} rst vss vss"),
        (f"XI{bit}f", "nmos", 0.15, 0.13, 1, "signal_n", "", f"{enable} {enable_bar} vss vss"),
    ]


def enable_pmos(bit, well):
    code, series, enable, enable_bar = f"b{bit}", f"en{bit}m", f"en{bit}", f"en{bit}b"
    return [
        (f"XI{bit}a", "pmos", 0.6, 0.13, 1, "signal_p", well, f"{series} {code} vdd vdd"),
        (f"XI{bit}b", "pmos", 0.6, 0.13, 1, "signal_p", well, f"{enable_bar} rst {series} vdd"),
        (f"XI{bit}e", "pmos", 0.3, 0.13, 1, "signal_p", well, f"{enable} {enable_bar} vdd vdd"),
    ]


# ------------------------------------------------------------------------------
# Pseudo-resistors
# ------------------------------------------------------------------------------
# The anti-series pair, the floating bias and its diode each get a well on
# their own source net. The left element is drawn mirrored, so that both
# elements start with their pair next to the input pair.
def pseudo_resistor(name, gate_end, mirrored):
    middle, follower, diode, bias = (f"{name}.{node}" for node in ("m", "f", "f2", "g"))
    wells = [
        [(f"{name}.XA",  "pmos", 14.4, 0.3, 8, "signal_p", middle,   f"{gate_end} {bias} {middle} {middle}"),
         (f"{name}.XB",  "pmos", 14.4, 0.3, 8, "signal_p", middle,   f"vqf {bias} {middle} {middle}")],
        [(f"{name}.XF",  "pmos",  0.6, 1.0, 1, "signal_p", follower, f"vss {middle} {follower} {follower}"),
         (f"{name}.XD1", "pmos", 20.0, 1.0, 4, "signal_p", follower, f"{diode} {diode} {follower} {follower}")],
        [(f"{name}.XD2", "pmos", 14.4, 0.3, 8, "signal_p", diode,    f"{bias} {bias} {diode} {diode}")],
    ]
    if mirrored:
        wells = [list(reversed(devices)) for devices in reversed(wells)]
    return [device for devices in wells for device in devices]


def pseudo_resistor_source(name, well):
    return (f"{name}.XI1", "pmos", 1.0, 8.0, 1, "signal_p", well, f"{name}.f vprp vdd vdd")


def pseudo_resistor_sink(name):
    return (f"{name}.XI2", "nmos", 0.15, 24.0, 1, "signal_n", "", f"{name}.g ibias vss vss")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Instance as in circuits/vdiba.spice, kit cell, w and l in um, fingers, row,
# n-well and the nets d g s b (a capacitor: top plate, bottom plate). Rows
# fill from the left in this order, and consecutive PMOS of one well name
# share an n-well. A device drawn in parts has a line for each part, and LVS
# merges the parallel parts. Dummies have every terminal on one net, so LVS
# drops them.
DEVICES = slice_devices() + [
    # Bias mirrors and sinks
    ("XBD1",  "nmos",  1.0, 16.0,  1, "bias_n",   "", "ibias ibias vss vss"),
    ("XBS1",  "nmos",  5.0, 16.0,  5, "bias_n",   "", "vcml ibias vss vss"),
    ("XBD2",  "nmos",  1.0, 16.0,  1, "bias_n",   "", "ibias ibias vss vss"),
    ("XBS2",  "nmos",  4.0, 16.0,  4, "bias_n",   "", "xa ibias vss vss"),
    ("XBS3",  "nmos",  4.0, 16.0,  4, "bias_n",   "", "xb ibias vss vss"),
    ("XJS",   "nmos",  1.0, 16.0,  1, "bias_n",   "", "lsp ibias vss vss"),
    ("XBS4",  "nmos", 0.15, 48.0,  1, "bias_n",   "", "vqb ibias vss vss"),
    ("XBS5",  "nmos", 0.15, 40.0,  1, "bias_n",   "", "vqb ibias vss vss"),
    ("XBS6",  "nmos", 0.15, 24.0,  1, "bias_n",   "", "vprp ibias vss vss"),
    ("XBS7",  "nmos", 0.15, 24.0,  1, "bias_n",   "", "vprp ibias vss vss"),
    ("XBS8",  "nmos", 0.15, 24.0,  1, "bias_n",   "", "vprp ibias vss vss"),

    # NMOS mirrors, each interdigitated between dummies on its own side of
    # the pair, with the cascodes and level shifts between them
    ("dummy_mirror_a_left",  "nmos", 1.3, 26.0, 1, "mirror_n", "", "vss vss vss vss"),
    ("XMA2",  "nmos",  1.3, 26.0,  1, "mirror_n", "", "za ga vss vss"),
    ("XMA",   "nmos",  1.3, 26.0,  1, "mirror_n", "", "da ga vss vss"),
    ("XMA",   "nmos",  1.3, 26.0,  1, "mirror_n", "", "da ga vss vss"),
    ("XMA2",  "nmos",  1.3, 26.0,  1, "mirror_n", "", "za ga vss vss"),
    ("dummy_mirror_a_right", "nmos", 1.3, 26.0, 1, "mirror_n", "", "vss vss vss vss"),
    ("XKA",   "nmos",  9.0,  2.0,  2, "mirror_n", "", "ga ga xa vss"),
    ("XLA",   "nmos",  4.0,  2.0,  2, "mirror_n", "", "vdd da xa vss"),
    ("XCA",   "nmos", 16.0,  1.0,  2, "mirror_n", "", "z da za vss"),
    ("XCB",   "nmos", 16.0,  1.0,  2, "mirror_n", "", "pm db zb vss"),
    ("XLB",   "nmos",  4.0,  2.0,  2, "mirror_n", "", "vdd db xb vss"),
    ("XKB",   "nmos",  9.0,  2.0,  2, "mirror_n", "", "gb gb xb vss"),
    ("dummy_mirror_b_left",  "nmos", 1.3, 26.0, 1, "mirror_n", "", "vss vss vss vss"),
    ("XMB2",  "nmos",  1.3, 26.0,  1, "mirror_n", "", "zb gb vss vss"),
    ("XMB",   "nmos",  1.3, 26.0,  1, "mirror_n", "", "db gb vss vss"),
    ("XMB",   "nmos",  1.3, 26.0,  1, "mirror_n", "", "db gb vss vss"),
    ("XMB2",  "nmos",  1.3, 26.0,  1, "mirror_n", "", "zb gb vss vss"),
    ("dummy_mirror_b_right", "nmos", 1.3, 26.0, 1, "mirror_n", "", "vss vss vss vss"),
] + enable_nmos(0) + enable_nmos(1) + enable_nmos(2) + enable_nmos(3) + [
    # Buffer tail
    ("XBFT",  "nmos", 24.0,  4.0, 12, "signal_n", "", "tail ibuf vss vss"),
    ("XBFD",  "nmos",  2.0,  4.0,  1, "signal_n", "", "ibuf ibuf vss vss"),

    # QF-gate reset and capacitor input switches, under the pair
    pseudo_resistor_sink("XPRN"),
    ("XRSN",  "nmos", 0.15,  1.0,  1, "signal_n", "", "gn rst vqf vss"),
    ("XSN1",  "nmos",  2.0, 0.13,  1, "signal_n", "", "vn rstb cin vss"),
    ("XSN3",  "nmos",  0.5, 0.13,  1, "signal_n", "", "vcml rst cin vss"),
    ("XSP3",  "nmos",  0.5, 0.13,  1, "signal_n", "", "vcml rst cip vss"),
    ("XSP1",  "nmos",  2.0, 0.13,  1, "signal_n", "", "vp rstb cip vss"),
    ("XRSP",  "nmos", 0.15,  1.0,  1, "signal_n", "", "gp rst vqf vss"),
    pseudo_resistor_sink("XPRP"),

    # Reference level, QF-gate level buffer and reset inverter
    ("XRN",   "nmos", 0.15, 16.0,  1, "signal_n", "", "bref bref vss vss"),
    ("XQ3",   "nmos",  1.0,  8.0,  1, "signal_n", "", "qd qd vss vss"),
    ("XQ4",   "nmos",  1.0,  8.0,  1, "signal_n", "", "vqf qd vss vss"),
    ("XRI2",  "nmos", 0.15, 0.13,  1, "signal_n", "", "rstb rst vss vss"),
] + enable_pmos(0, "vdd") + enable_pmos(1, "vdd") + \
    enable_pmos(2, "vdd") + enable_pmos(3, "vdd") + [
    # Buffer reference, tails and level-shift diode
    ("XBL2",  "pmos",  8.0,  1.0,  2, "signal_p", "vdd", "dref dref vdd vdd"),
    ("XRB",   "pmos",  0.4,  8.0,  1, "signal_p", "vdd", "bref vcml vdd vdd"),
    ("XJD",   "pmos",  1.0,  8.0,  1, "signal_p", "vdd", "lsp lsp vdd vdd"),
    ("XTA",   "pmos",  4.0,  8.0,  2, "signal_p", "vdd", "sa itail vdd vdd"),
    ("XTD",   "pmos",  3.2,  8.0,  1, "signal_p", "vdd", "itail itail vdd vdd"),
    ("XTB",   "pmos",  4.0,  8.0,  2, "signal_p", "vdd", "sb itail vdd vdd"),
    ("XSP2",  "pmos",  4.0, 0.13,  1, "signal_p", "vdd", "vp rst cip vdd"),
    pseudo_resistor_source("XPRN", "vdd"),
] + pseudo_resistor("XPRN", "gn", mirrored=True) + [
    # Output mirror and level-shift diode current of the vp side
    ("XPM1",  "pmos",  1.4, 14.0,  1, "signal_p", "vdd_a", "pm pm vdd vdd"),
    ("XPM2",  "pmos",  1.4, 14.0,  1, "signal_p", "vdd_a", "z pm vdd vdd"),
    ("XJA",   "pmos",  1.0,  8.0,  1, "signal_p", "vdd_a", "ga lsp vdd vdd"),

    # Bulk-driven pair as ABBA, each quarter in a well on its own input
    ("dummy_vp_left",  "pmos", 8.0, 1.0, 1, "signal_p", "vp_left", "vp vp vp vp"),
    ("XDA",   "pmos", 24.0,  0.3,  3, "signal_p", "vp_left",  "sa gp mid vp"),
    ("XPA",   "pmos", 15.0,  1.0,  2, "signal_p", "vp_left",  "da gp sa vp"),
    ("XPB",   "pmos", 15.0,  1.0,  2, "signal_p", "vn_left",  "db gn sb vn"),
    ("XDB",   "pmos", 24.0,  0.3,  3, "signal_p", "vn_left",  "mid gn sb vn"),
    ("XDB",   "pmos", 24.0,  0.3,  3, "signal_p", "vn_right", "mid gn sb vn"),
    ("XPB",   "pmos", 15.0,  1.0,  2, "signal_p", "vn_right", "db gn sb vn"),
    ("XPA",   "pmos", 15.0,  1.0,  2, "signal_p", "vp_right", "da gp sa vp"),
    ("XDA",   "pmos", 24.0,  0.3,  3, "signal_p", "vp_right", "sa gp mid vp"),
    ("dummy_vp_right", "pmos", 8.0, 1.0, 1, "signal_p", "vp_right", "vp vp vp vp"),

    # Level-shift diode current of the vn side
    ("XJB",   "pmos",  1.0,  8.0,  1, "signal_p", "vdd_b", "gb lsp vdd vdd"),
] + pseudo_resistor("XPRP", "gp", mirrored=False) + [
    # QF-gate level buffer and bias replica
    ("XSN2",  "pmos",  4.0, 0.13,  1, "signal_p", "vdd_qf", "vn rst cin vdd"),
    pseudo_resistor_source("XPRP", "vdd_qf"),
    ("XPRB",  "pmos",  1.0,  8.0,  1, "signal_p", "vdd_qf", "vprp vprp vdd vdd"),
    ("XQ1",   "pmos",  8.0,  1.0,  2, "signal_p", "qs",     "qd vqb qs qs"),
    ("XQ2",   "pmos",  8.0,  1.0,  2, "signal_p", "qs",     "vqf vqf qs qs"),
    ("XQT",   "pmos",  3.2,  8.0,  1, "signal_p", "vdd_qt", "qs itail vdd vdd"),
    ("XQTS",  "pmos",  4.0, 0.13,  1, "signal_p", "vdd_qt", "qs rstb qsb vdd"),
    ("XQTB",  "pmos", 25.6,  8.0,  8, "signal_p", "vdd_qt", "qsb itail vdd vdd"),
    ("XRI1",  "pmos",  0.3, 0.13,  1, "signal_p", "vdd_qt", "rstb rst vdd vdd"),
    ("XRL",   "pmos",  1.0,  8.0,  1, "signal_p", "vdd_qt", "vcml vcml vdd vdd"),
    ("XQR",   "pmos", 16.0,  1.0,  2, "signal_p", "vcml",   "vqb vqb vcml vcml"),

    # Capacitors, the mirror bypass and cascode capacitors over the pair
    ("XCN3",  "cmim", 57.7, 57.7,  1, "caps", "", "gn cin"),
    ("XCN2",  "cmim", 57.7, 57.7,  1, "caps", "", "gn cin"),
    ("XCN1",  "cmim", 57.7, 57.7,  1, "caps", "", "gn cin"),
    ("XCZA",  "cmim", 29.0, 29.0,  1, "caps", "", "za vss"),
    ("XCBA",  "cmim", 30.0, 30.0,  1, "caps", "", "da ga"),
    ("XCBB",  "cmim", 30.0, 30.0,  1, "caps", "", "db gb"),
    ("XCZB",  "cmim", 31.0, 31.0,  1, "caps", "", "zb vss"),
    ("XCP1",  "cmim", 57.7, 57.7,  1, "caps", "", "gp cip"),
    ("XCP2",  "cmim", 57.7, 57.7,  1, "caps", "", "gp cip"),
    ("XCP3",  "cmim", 57.7, 57.7,  1, "caps", "", "gp cip"),
    ("XCQ",   "cmim", 17.8, 17.8,  1, "caps", "", "vqf vss"),
]

# Device rows from the bottom, and their ties
ROWS        = [("slice_n", "ptap1"), ("slice_p", "ntap1"), ("bias_n", "ptap1"),
               ("mirror_n", "ptap1"), ("signal_n", "ptap1"), ("signal_p", "ntap1")]
BUILD_ORDER = ["slice_n", "slice_p", "bias_n", "signal_p", "mirror_n", "signal_n"]

# Devices that start no further left than the pair's centre plus an offset.
# The mirror row's offset puts its cascodes and level shifts under the pair.
ANCHORS = {"XPRN.XI2": -34.0, "dummy_mirror_a_left": -148.0}

# Nets joined by a trunk through one of their own devices instead of the
# trunk field at the left edge, so that the mirror nodes, the inputs, the QF
# gates, the capacitor inputs and the pseudo-resistors' inner nodes stay
# short and clear of the outputs and the bias lines
LOCAL_TRUNKS = {
    "da":  ("XPA", 0),
    "ga":  ("XKA", 0),
    "db":  ("XPB", 1),
    "gb":  ("XPA", 1),
    "pm":  ("XPM1", 0),
    "za":  ("XMA2", 1),
    "zb":  ("XMB2", 0),
    "vp":  ("dummy_vp_left", 0),
    "vn":  ("XPB", 0),
    "gn":  ("XDB", 0),
    "gp":  ("XDB", 1),
    "cin": ("XSN3", 0),
    "cip": ("XSP3", 0),
}
for element in ("XPRN", "XPRP"):
    LOCAL_TRUNKS.update({
        f"{element}.m":  (f"{element}.XB", 0),
        f"{element}.f2": (f"{element}.XD1", 0),
        f"{element}.g":  (f"{element}.XD2", 0),
    })

PORTS = "vp vn z w itail ibuf ibias rst b0 b1 b2 b3 vdd vss".split()
PROBED = "da db ga gb sa sb gp gn vqf tail z w".split()

# ------------------------------------------------------------------------------
# Dimensions in um
# ------------------------------------------------------------------------------
GAP          = 1.2     # device to device in a row
WELL_GAP     = 4.6     # device to device across two wells, 2 um of p-well
WELL_OVER    = 1.3     # n-well beyond its devices and ties
TIE          = 1.0
STRIP_GAP    = 0.6     # row to its tie strip
BRIDGE       = 0.5
STRAP        = 0.42    # gate poly strap above the fingers
STRAP_WIDTH  = 0.36
GATE_AT      = 0.23    # gate contact above the fingers' poly ends
CONTACT      = 0.16
VIA          = 0.19
PAD          = 0.29
PAD_TALL     = 0.32
GATE_PAD     = (0.36, 0.30)
STUB         = 0.26
TRACK        = 0.30
TRACK_PITCH  = 0.80
TRACK_SPACE  = 0.50
TRACK_MIN    = 0.60    # over M3.d where a track joins one pin to its trunk
BAND_GAP     = 1.80    # keeps ibias off the mirror drains and the buffer outputs
TRUNK        = 0.30
TRUNK_PITCH  = 0.80
TRUNK_FIELD  = 2.0     # trunk field to the first row device
CHANNEL_EDGE = 1.2     # gate track to the row below
CHANNEL_TOP  = 3.0     # pin track to the row above, past its tie strip
CAP_GAP      = 6.0
CAP_STUB     = 0.30
TAP_EDGE     = 1.0     # plate tap from the MIM's side edges
TAP_CLEAR    = 4.0     # plate tap to plate tap
STACK_AT     = 2.6     # keeps Via4 and TopVia1 clear of the MIM
STRAP_TM1    = 1.64
STRAP_M5     = 1.20
MIM_EDGE     = 0.6     # cmim cell frame beyond the MIM
RING_AT      = 6.0
RING         = 3.0

LAYERS = {
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
LABELS = {"Metal3": (30, 25), "Metal4": (50, 25)}


def on_grid(value):
    return round(value / 0.005) * 0.005


def centred(x, y, width, height):
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def device(self, kind, w, l, ng=1):
        key = (kind, w, l, ng)
        if key not in self.cells:
            params = {"w": w * 1e-6, "l": l * 1e-6}
            if kind in ("nmos", "pmos"):
                params["ng"] = ng
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def stack(self, bottom, top):
        key = ("via_stack", bottom, top)
        if key not in self.cells:
            params = {"b_layer": bottom, "t_layer": top, "vn_columns": 3, "vn_rows": 3}
            if top == "TopMetal1":
                params.update(vt1_columns=1, vt1_rows=1)
            self.cells[key] = self.layout.create_cell("via_stack", "SG13_dev", params)
        return self.cells[key]


def boxes_on(layout, cell, number):
    index = layout.find_layer(*number)
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            found.add((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return [db.DBox(*box) for box in sorted(found)]


class Device:
    """A kit cell with its nets, placed at (x, y) in the top cell."""

    def __init__(self, layout, cell, name, kind, nets, well=None):
        self.name = name
        self.kind = kind
        self.cell = cell
        self.nets = nets.split()
        self.well = well
        self.frame = cell.dbbox()
        self.x = 0.0
        self.y = 0.0
        self.top = self.frame.top
        if kind in ("nmos", "pmos"):
            self.strips = sorted(boxes_on(layout, cell, LAYERS["Metal1"]), key=lambda box: box.center().x)
            poly = boxes_on(layout, cell, LAYERS["GatPoly"])
            self.poly_left = min(box.left for box in poly)
            self.poly_right = max(box.right for box in poly)
            self.poly_top = max(box.top for box in poly)
            self.top = self.poly_top + STRAP

    def left(self):
        return self.x + self.frame.left

    def right(self):
        return self.x + self.frame.right

    def centre_x(self):
        return self.x + self.frame.center().x

    def pins(self):
        """(net, x, y, side): S/D and tie pins go down to the channel under
        the row, gates up to the channel over it."""
        if self.kind not in ("nmos", "pmos"):
            centre = self.frame.center()
            return [(self.nets[0], self.x + centre.x, self.y + centre.y, "down")]
        drain, gate, source, _ = self.nets
        found = []
        for index, strip in enumerate(self.strips):
            net = source if index % 2 == 0 else drain
            found.append((net, self.x + strip.center().x, self.y + strip.top - PAD_TALL / 2, "down"))
        gate_x = self.x + (self.poly_left + self.poly_right) / 2
        found.append((gate, gate_x, self.y + self.poly_top + GATE_AT, "up"))
        return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vdiba")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.text_layer = {name: self.layout.layer(*number) for name, number in LABELS.items()}
        self.kit = Kit(self.layout)

    def box(self, name, box):
        self.top.shapes(self.layer[name]).insert(box)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(on_grid(x), on_grid(y)))))

    def label(self, name, metal, point):
        self.top.shapes(self.text_layer[metal]).insert(db.DText(name, db.DTrans(db.DVector(point.x, point.y))))

    def via(self, cut, lower, upper, x, y, lower_size, upper_size):
        self.box(cut, centred(x, y, VIA, VIA))
        self.box(lower, centred(x, y, *lower_size))
        self.box(upper, centred(x, y, *upper_size))

    def device(self, device):
        x, y = device.x, device.y
        self.place(device.cell, x, y)
        if device.kind not in ("nmos", "pmos"):
            centre = device.frame.center()
            self.via("Via1", "Metal1", "Metal2", x + centre.x, y + centre.y, (PAD, PAD_TALL), (STUB, PAD))
            return

        # Gate strap across the fingers, one contact in its middle. A single
        # finger needs only a short strap, which keeps poly off the field
        # along the long mirror gates.
        middle = x + (device.poly_left + device.poly_right) / 2
        span = max(device.poly_right - device.poly_left, STRAP_WIDTH)
        if len(device.strips) == 2:
            span = STRAP_WIDTH
        self.box("GatPoly", db.DBox(middle - span / 2, y + device.poly_top,
                                    middle + span / 2, y + device.poly_top + STRAP))
        gate_y = y + device.poly_top + GATE_AT
        self.box("Cont", centred(middle, gate_y, CONTACT, CONTACT))
        self.via("Via1", "Metal1", "Metal2", middle, gate_y, GATE_PAD, (STUB, PAD))

        # Source and drain strips
        for strip in device.strips:
            self.via("Via1", "Metal1", "Metal2", x + strip.center().x, y + strip.top - PAD_TALL / 2,
                     (PAD, PAD_TALL), (STUB, PAD))


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def pair_centre(rows):
    centres = [device.centre_x() for device in rows["signal_p"] if device.name in ("XPA", "XPB")]
    return on_grid(sum(centres) / len(centres))


def part(rows, name, index):
    return [device for row in rows.values() for device in row if device.name == name][index]


def build_rows(drawing):
    """Packs each row from the left. An NMOS row starts with a substrate tie
    and every n-well with a tie on its own net. Returns the rows and the
    spans (row, well, left, right) that get a tie strip."""
    rows = {name: [] for name, _ in ROWS}
    spans = []
    tie_kind = dict(ROWS)
    for name in BUILD_ORDER:
        placed = rows[name]
        x = 0.0
        well = None
        start = 0.0

        def add_tie(net):
            cell = drawing.kit.device(tie_kind[name], TIE, TIE)
            tie = Device(drawing.layout, cell, "tie", tie_kind[name], net, well)
            tie.x = on_grid(x - tie.frame.left)
            placed.append(tie)
            return tie.right() + GAP

        for instance, kind, w, l, ng, row, device_well, nets in DEVICES:
            if row != name:
                continue
            if tie_kind[name] == "ntap1" and device_well != well:
                if well is not None:
                    spans.append((name, well, start, x - GAP))
                    x += WELL_GAP - GAP
                well = device_well
                start = x
                x = add_tie(nets.split()[3])
            elif not placed:
                x = add_tie("vss")
            if instance in ANCHORS:
                x = max(x, pair_centre(rows) + ANCHORS[instance])
            device = Device(drawing.layout, drawing.kit.device(kind, w, l, ng), instance, kind, nets, well)
            device.x = on_grid(x - device.frame.left)
            placed.append(device)
            x = device.right() + GAP
        spans.append((name, well, start, x - GAP))
    return rows, spans


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
def track_span(net, pins, trunk_x):
    xs = [pin[0] for pin in pins]
    if net in trunk_x:
        xs.append(trunk_x[net])
    middle = (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs) + TRACK) / 2, TRACK_MIN / 2)
    return middle - half, middle + half


def pack(intervals):
    """Left-edge packing of (net, left, right) onto shared track lines."""
    ends = []
    line_of = {}
    for net, left, right in sorted(intervals, key=lambda item: (item[1], item[2])):
        for line, end in enumerate(ends):
            if left - end >= TRACK_SPACE:
                ends[line] = right
                line_of[net] = line
                break
        else:
            ends.append(right)
            line_of[net] = len(ends) - 1
    return line_of, len(ends)


def cap_pins(cap, trunk_x):
    """Top plate tap at the left quarter of the lower edge and bottom plate
    tap at the right quarter, each on a stack STACK_AT below the MIM. A tap
    whose net has a trunk under the MIM sits on that trunk instead."""
    side = cap.frame.width() - 2 * MIM_EDGE
    pins = []
    for net, share in zip(cap.nets, (0.25, 0.75)):
        x = cap.x + share * side
        if net in LOCAL_TRUNKS and cap.x + TAP_EDGE < trunk_x.get(net, -1.0) < cap.x + side - TAP_EDGE:
            x = trunk_x[net]
        pins.append((net, on_grid(x), cap.y - STACK_AT))

    # A tap moved onto its trunk can land on the other tap's quarter, which
    # then takes the quarter farther from it
    snapped = [index for index, (net, x, _) in enumerate(pins)
               if net in LOCAL_TRUNKS and x == on_grid(trunk_x.get(net, -1.0))]
    if abs(pins[0][1] - pins[1][1]) < TAP_CLEAR and len(snapped) == 1:
        fixed, other = pins[snapped[0]], pins[1 - snapped[0]]
        free = max((cap.x + share * side for share in (0.25, 0.75)), key=lambda x: abs(x - fixed[1]))
        pins[1 - snapped[0]] = (other[0], on_grid(free), other[2])
    # A quarter tap that falls on another net's trunk steps towards the
    # MIM's centre until the two Metal4 lines clear each other
    centre = cap.x + side / 2
    for index, (net, x, y) in enumerate(pins):
        if index in snapped:
            continue
        start = x
        while any(abs(x - other) < TRUNK_PITCH for other_net, other in trunk_x.items() if other_net != net):
            x = on_grid(x + TRUNK_PITCH if start < centre else x - TRUNK_PITCH)
            if (x - centre) * (start - centre) <= 0:
                sys.exit(f"vdiba.py: the {net} tap of {cap.name} finds no clear line before the MIM's centre")
        pins[index] = (net, x, y)
    if abs(pins[0][1] - pins[1][1]) < TAP_CLEAR:
        sys.exit(f"vdiba.py: the plate taps of {cap.name} lie closer than {TAP_CLEAR} um")
    return pins


def main():
    drawing = Drawing()
    rows, spans = build_rows(drawing)
    row_names = [name for name, _ in ROWS]
    top_channel = len(row_names)

    # Capacitors side by side, the two bypass parts about the input pair's centre
    caps = [Device(drawing.layout, drawing.kit.device("cmim", w, l), instance, kind, nets)
            for instance, kind, w, l, ng, row, well, nets in DEVICES if kind == "cmim"]
    ahead = caps[:[cap.name for cap in caps].index("XCBB")]
    x = pair_centre(rows) + CAP_GAP / 2
    x -= sum(cap.frame.width() + CAP_GAP for cap in ahead)
    x = max(x, 0.0)
    for cap in caps:
        cap.x = on_grid(x - cap.frame.left)
        x += cap.frame.width() + CAP_GAP

    # Channel k lies under row k. Its upper band holds the tracks of the S/D
    # pins of row k, its lower band those of the gates of row k - 1.
    trunk_x = {}

    def bands():
        found = defaultdict(lambda: defaultdict(list))
        for index, name in enumerate(row_names):
            for device in rows[name]:
                for net, x, y, side in device.pins():
                    key = (index, "upper") if side == "down" else (index + 1, "lower")
                    found[key][net].append((x, y, "Metal2"))
        for cap in caps:
            for net, x, y in cap_pins(cap, trunk_x):
                found[top_channel, "upper"][net].append((x, y, "Metal4"))
        return found

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------
    net_bands = defaultdict(set)
    for key, nets in bands().items():
        for net in nets:
            net_bands[net].add(key)
    field = sorted(net for net, keys in net_bands.items()
                   if (len(keys) > 1 or net in PORTS) and net not in LOCAL_TRUNKS)
    trunk_x.update({net: index * TRUNK_PITCH for index, net in enumerate(field)})
    margin = on_grid(len(field) * TRUNK_PITCH + TRUNK_FIELD)

    for device in [device for row in rows.values() for device in row] + caps:
        device.x += margin
    spans = [(row, well, left + margin, right + margin) for row, well, left, right in spans]
    for net, (name, index) in LOCAL_TRUNKS.items():
        trunk_x[net] = on_grid(part(rows, name, index).centre_x())

    # Metal4 lines may only meet where they are one line of one net
    verticals = [(x, net) for net, x in trunk_x.items()]
    verticals += [(x, net) for cap in caps for net, x, _ in cap_pins(cap, trunk_x)]
    for (x1, net1), (x2, net2) in combinations(verticals, 2):
        if abs(x1 - x2) < TRUNK_PITCH - 0.05 and not (net1 == net2 and x1 == x2):
            sys.exit(f"vdiba.py: the Metal4 lines of {net1} and {net2} meet at x = {x1:.2f} um")

    # --------------------------------------------------------------------------
    # Tracks and rows from the bottom up
    # --------------------------------------------------------------------------
    line_of = {}
    line_count = {}
    for key, nets in bands().items():
        intervals = [(net, *track_span(net, pins, trunk_x)) for net, pins in nets.items()]
        line_of[key], line_count[key] = pack(intervals)

    y = 0.0
    track_y = {}
    for index in range(top_channel + 1):
        y += CHANNEL_EDGE
        for band in ("lower", "upper"):
            for net, line in line_of.get((index, band), {}).items():
                track_y[index, band, net] = on_grid(y + line * TRACK_PITCH)
            y += line_count.get((index, band), 0) * TRACK_PITCH
            if band == "lower" and line_count.get((index, band)):
                y += BAND_GAP
        y += CHANNEL_TOP - TRACK_PITCH
        if index < top_channel:
            members = rows[row_names[index]]
            bottom = min(device.frame.bottom for device in members)
            for device in members:
                device.y = on_grid(y - bottom)
            y = max(device.y + device.top for device in members)
    for cap in caps:
        cap.y = on_grid(y + STACK_AT + 2 * MIM_EDGE)

    # --------------------------------------------------------------------------
    # Devices, wells and tie strips
    # --------------------------------------------------------------------------
    for row in rows.values():
        for device in row:
            drawing.device(device)

    # A tie strip under every NMOS row and every n-well, joined to the first
    # tie, keeps all diffusion within a row's height of a tie (LU.a, LU.b).
    # The well reaches WELL_OVER beyond its ties because the deck grows an
    # nBuLay inside every wide well, and an ntap1's own nBuLay that crosses
    # that edge leaves a notch under NBL.a.
    for row, well, left, right in spans:
        members = [device for device in rows[row]
                   if device.well == well and left - 0.01 <= device.left() <= right + 0.01]
        tie = members[0]
        strip_y = min(device.y + device.frame.bottom for device in rows[row]) - STRIP_GAP - TIE
        strip = drawing.kit.device(tie.kind, on_grid(right - left), TIE)
        drawing.place(strip, left, strip_y)
        drawing.box("Metal1", db.DBox(tie.centre_x() - BRIDGE / 2, strip_y + TIE / 2,
                                      tie.centre_x() + BRIDGE / 2, tie.y + tie.frame.center().y))
        if tie.kind == "ntap1":
            frame = db.DBox(left, strip_y, right, strip_y + TIE)
            for device in members:
                frame += device.frame.moved(device.x, device.y)
            drawing.box("NWell", frame.enlarged(WELL_OVER, WELL_OVER))

    # --------------------------------------------------------------------------
    # Stubs and tracks
    # --------------------------------------------------------------------------
    tracks = defaultdict(list)
    track_x = {}
    for (index, band), nets in bands().items():
        for net, pins in nets.items():
            ty = track_y[index, band, net]
            left, right = track_span(net, pins, trunk_x)
            drawing.box("Metal3", db.DBox(left, ty - TRACK / 2, right, ty + TRACK / 2))
            tracks[net].append(ty)
            track_x.setdefault(net, (left + right) / 2)
            for x, y, metal in pins:
                if metal == "Metal2":
                    drawing.box("Metal2", db.DBox(x - STUB / 2, min(y, ty) - PAD / 2,
                                                  x + STUB / 2, max(y, ty) + PAD / 2))
                    drawing.via("Via2", "Metal2", "Metal3", x, ty, (STUB, PAD), (PAD, TRACK))
                else:
                    drawing.box("Metal4", db.DBox(x - CAP_STUB / 2, ty - PAD / 2, x + CAP_STUB / 2, y))
                    drawing.via("Via3", "Metal3", "Metal4", x, ty, (PAD, TRACK), (CAP_STUB, PAD))

    # --------------------------------------------------------------------------
    # Capacitors
    # --------------------------------------------------------------------------
    # Both plates leave the MIM at its lower edge: the top plate in TopMetal1
    # and the bottom plate in Metal5, each down a stack to Metal4
    top_stack = drawing.kit.stack("Metal4", "TopMetal1")
    bottom_stack = drawing.kit.stack("Metal4", "Metal5")
    for cap in caps:
        drawing.place(cap.cell, cap.x, cap.y)
        (_, top_x, tap_y), (_, bottom_x, _) = cap_pins(cap, trunk_x)
        drawing.box("TopMetal1", db.DBox(top_x - STRAP_TM1 / 2, tap_y - STRAP_TM1 / 2,
                                         top_x + STRAP_TM1 / 2, cap.y + 1.0))
        drawing.place(top_stack, top_x, tap_y)
        drawing.box("Metal5", db.DBox(bottom_x - STRAP_M5 / 2, tap_y - STRAP_M5 / 2,
                                      bottom_x + STRAP_M5 / 2, cap.y))
        drawing.place(bottom_stack, bottom_x, tap_y)

    # --------------------------------------------------------------------------
    # Trunks and substrate-tie ring
    # --------------------------------------------------------------------------
    extent = drawing.top.dbbox()
    extent = db.DBox(-TRUNK, extent.bottom, extent.right, extent.top)
    inner = extent.enlarged(RING_AT, RING_AT)
    outer = extent.enlarged(RING_AT + RING, RING_AT + RING)
    middle = extent.enlarged(RING_AT + RING / 2, RING_AT + RING / 2)

    for net, x in trunk_x.items():
        low = middle.bottom if net == "vss" else min(tracks[net])
        drawing.box("Metal4", db.DBox(x - TRUNK / 2, low - PAD / 2, x + TRUNK / 2, max(tracks[net]) + PAD / 2))
        for ty in tracks[net]:
            drawing.via("Via3", "Metal3", "Metal4", x, ty, (PAD, TRACK), (TRUNK, PAD))

    for side in [db.DBox(outer.left, inner.top, outer.right, outer.top),
                 db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.DBox(outer.left, inner.bottom, inner.left, inner.top),
                 db.DBox(inner.right, inner.bottom, outer.right, inner.top)]:
        drawing.box("Metal1", side)

    # Horizontal ties span the corners, vertical ties stop short of them
    long_tie = on_grid(outer.width() - (RING - TIE))
    short_tie = on_grid(inner.height() - 2 * TIE)
    across = drawing.kit.device("ptap1", long_tie, TIE)
    along = drawing.kit.device("ptap1", TIE, short_tie)
    drawing.place(across, middle.center().x - long_tie / 2, middle.top - TIE / 2)
    drawing.place(across, middle.center().x - long_tie / 2, middle.bottom - TIE / 2)
    drawing.place(along, middle.left - TIE / 2, inner.bottom + TIE)
    drawing.place(along, middle.right - TIE / 2, inner.bottom + TIE)
    drawing.place(drawing.kit.stack("Metal1", "Metal4"), trunk_x["vss"], middle.bottom)

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------
    # Probed inner nets are labelled too, on a track where they have no trunk
    for net in PORTS + [net for net in PROBED if net not in PORTS]:
        if net in trunk_x:
            drawing.label(net, "Metal4", db.DPoint(trunk_x[net], min(tracks[net])))
        else:
            drawing.label(net, "Metal3", db.DPoint(track_x[net], tracks[net][0]))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


if __name__ == "__main__":
    main()
