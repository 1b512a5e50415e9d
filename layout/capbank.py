# ==============================================================================
# layout/capbank.py
# Common-centroid MIM array of Cf1 and Cf2
# ==============================================================================

import os
import sys

if "PDK_ROOT" not in os.environ:
    sys.exit("capbank.py: PDK_ROOT is not set")
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = "build/gds/capbank.gds"

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Rows run from the top. The core is rows and columns 1 to 5 as placed in
# circuits/capbank.spice, and row and column 0 and 6 form the dummy ring.
CORE = ["21112",
        "11211",
        "12D21",
        "11211",
        "21112"]

# Sizes in um
SIDE       = 25.77    # MIM side of a 1 pF unit
GAP        = 8.43     # MIM to MIM, room for the centre short beside a track
PITCH      = SIDE + GAP
TRACK_TM1  = 1.64
TRACK_M5   = 1.0
TRACK_AT   = 4.6      # Metal5 track from the lower MIM, clear of the centre short
TAP        = 6.0
SHORT      = 3.5      # dummy short beyond its MIM
STACK_AT   = 2.6      # keeps Via4 0.81 and TopVia1 1.17 clear of the MIM
BUS_SPACE  = 2.0
BUS        = 4.0
RING_AT    = 12.0     # inner edge of the substrate-tie ring from the array
RING       = 3.0
TIE        = 1.0
RING_VIAS  = 20.0     # pitch of the Metal1 to Metal4 stacks on the ring
STUB       = 1.0

NET = {"1": ("z1", "bp"), "2": ("z2", "hp")}

LAYERS = {
    "Metal1":    (8, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
LABELS = {
    "Metal1":    (8, 25),
    "Metal5":    (67, 25),
    "TopMetal1": (126, 25),
}


def on_grid(value):
    return round(value / 0.01) * 0.01


def grid():
    units = {}
    for row in range(7):
        for column in range(7):
            if 1 <= row <= 5 and 1 <= column <= 5:
                kind = CORE[row - 1][column - 1]
            else:
                kind = "D"
            units[row, column] = kind
    return units


def mim_box(row, column):
    left = column * PITCH
    bottom = (6 - row) * PITCH
    return db.DBox(left, bottom, left + SIDE, bottom + SIDE)


def outward(row, column):
    """Side on which a dummy gets its plate short, as a unit vector."""
    if row == 0:
        return (0, 1)
    if row == 6:
        return (0, -1)
    if column == 0:
        return (-1, 0)
    if column == 6:
        return (1, 0)
    return (0, 1)


def side_box(mim, direction, start, end, width):
    """Box beside one edge of a MIM, from start to end um beyond it."""
    dx, dy = direction
    centre = mim.center()
    if dx:
        edge = mim.right if dx > 0 else mim.left
        x1, x2 = sorted((edge + dx * start, edge + dx * end))
        return db.DBox(x1, centre.y - width / 2, x2, centre.y + width / 2)
    edge = mim.top if dy > 0 else mim.bottom
    y1, y2 = sorted((edge + dy * start, edge + dy * end))
    return db.DBox(centre.x - width / 2, y1, centre.x + width / 2, y2)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capbank")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    text_layer = {name: layout.layer(*number) for name, number in LABELS.items()}

    def draw(name, box):
        top.shapes(layer[name]).insert(box)

    def place(cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # Kit cells
    unit = layout.create_cell("cmim", "SG13_dev", {"w": SIDE * 1e-6, "l": SIDE * 1e-6})
    dummy_stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal4", "t_layer": "TopMetal1",
        "vn_columns": 3, "vn_rows": 3, "vt1_columns": 1, "vt1_rows": 1})
    ring_stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 3, "vn_rows": 3})

    units = grid()
    extent = db.DBox(0, 0, 6 * PITCH + SIDE, 6 * PITCH + SIDE)

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------
    for (row, column), kind in units.items():
        mim = mim_box(row, column)
        place(unit, mim.left, mim.bottom)

    # --------------------------------------------------------------------------
    # Top plates
    # --------------------------------------------------------------------------
    # Channels between columns alternate Cf2 and Cf1 from the left, and every
    # column holds both, so each unit has a channel of its own net on one side.
    # Cf1 runs north to its bus and Cf2 south, in TopMetal1.
    vertical = {channel: ("z1" if channel % 2 else "z2") for channel in range(6)}
    reach = {channel: [] for channel in range(6)}
    for (row, column), kind in units.items():
        if kind == "D":
            continue
        mim = mim_box(row, column)
        channel = column if vertical[column] == NET[kind][0] else column - 1
        centre = channel * PITCH + SIDE + GAP / 2
        if channel == column:
            tap = db.DBox(mim.right - 1.0, mim.center().y - TAP / 2, centre, mim.center().y + TAP / 2)
        else:
            tap = db.DBox(centre, mim.center().y - TAP / 2, mim.left + 1.0, mim.center().y + TAP / 2)
        draw("TopMetal1", tap)
        reach[channel] += [tap.bottom, tap.top]

    north_y = extent.top + SHORT + BUS_SPACE
    south_y = extent.bottom - SHORT - BUS_SPACE
    z1_tracks, z2_tracks = [], []
    for channel, ends in reach.items():
        centre = channel * PITCH + SIDE + GAP / 2
        if vertical[channel] == "z1":
            z1_tracks.append(db.DBox(centre - TRACK_TM1 / 2, min(ends), centre + TRACK_TM1 / 2, north_y + BUS))
        else:
            z2_tracks.append(db.DBox(centre - TRACK_TM1 / 2, south_y - BUS, centre + TRACK_TM1 / 2, max(ends)))
    z1_bus = db.DBox(z1_tracks[0].left, north_y, z1_tracks[-1].right, north_y + BUS)
    z2_bus = db.DBox(z2_tracks[0].left, south_y - BUS, z2_tracks[-1].right, south_y)
    for box in z1_tracks + z2_tracks + [z1_bus, z2_bus]:
        draw("TopMetal1", box)

    # --------------------------------------------------------------------------
    # Bottom plates
    # --------------------------------------------------------------------------
    # The same scheme turned by a right angle, in Metal5: channels between rows
    # alternate Cf2 and Cf1 from the top, Cf1 runs west and Cf2 east. The top
    # and bottom plate tracks cross only where channels meet.
    horizontal = {channel: ("bp" if channel % 2 else "hp") for channel in range(6)}
    reach = {channel: [] for channel in range(6)}
    for (row, column), kind in units.items():
        if kind == "D":
            continue
        mim = mim_box(row, column)
        channel = row if horizontal[row] == NET[kind][1] else row - 1
        track = (5 - channel) * PITCH + SIDE + TRACK_AT
        if channel == row:
            tap = db.DBox(mim.center().x - TAP / 2, track, mim.center().x + TAP / 2, mim.bottom + 1.0)
        else:
            tap = db.DBox(mim.center().x - TAP / 2, mim.top - 1.0, mim.center().x + TAP / 2, track + TRACK_M5)
        draw("Metal5", tap)
        reach[channel] += [tap.left, tap.right]

    west_x = extent.left - SHORT - BUS_SPACE
    east_x = extent.right + SHORT + BUS_SPACE
    bp_tracks, hp_tracks = [], []
    for channel, ends in reach.items():
        track = (5 - channel) * PITCH + SIDE + TRACK_AT
        if horizontal[channel] == "bp":
            bp_tracks.append(db.DBox(west_x - BUS, track, max(ends), track + TRACK_M5))
        else:
            hp_tracks.append(db.DBox(min(ends), track, east_x + BUS, track + TRACK_M5))
    bp_bus = db.DBox(west_x - BUS, bp_tracks[-1].bottom, west_x, bp_tracks[0].top)
    hp_bus = db.DBox(east_x, hp_tracks[-1].bottom, east_x + BUS, hp_tracks[0].top)
    for box in bp_tracks + hp_tracks + [bp_bus, hp_bus]:
        draw("Metal5", box)

    # --------------------------------------------------------------------------
    # Substrate-tie ring
    # --------------------------------------------------------------------------
    inner = extent.enlarged(RING_AT, RING_AT)
    outer = extent.enlarged(RING_AT + RING, RING_AT + RING)
    middle = extent.enlarged(RING_AT + RING / 2, RING_AT + RING / 2)
    ring_sides = [
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in ring_sides:
        draw("Metal1", side)
        draw("Metal4", side)

    # Horizontal ties span the corners, vertical ties stop short of them
    long_tie = outer.width() - (RING - TIE)
    short_tie = inner.height() - 2 * TIE
    tie_across = layout.create_cell("ptap1", "SG13_dev", {"w": long_tie * 1e-6, "l": TIE * 1e-6})
    tie_along = layout.create_cell("ptap1", "SG13_dev", {"w": TIE * 1e-6, "l": short_tie * 1e-6})
    place(tie_across, middle.center().x - long_tie / 2, middle.top - TIE / 2)
    place(tie_across, middle.center().x - long_tie / 2, middle.bottom - TIE / 2)
    place(tie_along, middle.left - TIE / 2, inner.bottom + TIE)
    place(tie_along, middle.right - TIE / 2, inner.bottom + TIE)

    # Metal1 to Metal4 along the ring
    count = int(middle.width() // RING_VIAS)
    for step in range(count + 1):
        x = on_grid(middle.left + step * middle.width() / count)
        place(ring_stack, x, middle.top)
        place(ring_stack, x, middle.bottom)
    count = int(middle.height() // RING_VIAS)
    for step in range(1, count):
        y = on_grid(middle.bottom + step * middle.height() / count)
        place(ring_stack, middle.left, y)
        place(ring_stack, middle.right, y)

    # --------------------------------------------------------------------------
    # Dummy plates to vss
    # --------------------------------------------------------------------------
    # Every dummy shorts its top plate to its bottom plate beside the MIM and
    # drops to Metal4, which runs under the tracks and buses to the ring.
    for (row, column), kind in units.items():
        if kind != "D":
            continue
        mim = mim_box(row, column)
        direction = outward(row, column)
        short = side_box(mim, direction, -1.0, SHORT, 2 * SHORT)
        draw("Metal5", short)
        draw("TopMetal1", short)
        via = side_box(mim, direction, STACK_AT, STACK_AT, 0).center()
        place(dummy_stack, via.x, via.y)

        # The centre dummy runs west along its channel
        if (row, column) == (3, 3):
            stub = db.DBox(middle.left, via.y - STUB / 2, via.x, via.y + STUB / 2)
        elif direction == (0, 1):
            stub = db.DBox(via.x - STUB / 2, via.y, via.x + STUB / 2, middle.top)
        elif direction == (0, -1):
            stub = db.DBox(via.x - STUB / 2, middle.bottom, via.x + STUB / 2, via.y)
        elif direction == (-1, 0):
            stub = db.DBox(middle.left, via.y - STUB / 2, via.x, via.y + STUB / 2)
        else:
            stub = db.DBox(via.x, via.y - STUB / 2, middle.right, via.y + STUB / 2)
        draw("Metal4", stub)

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    ports = [
        ("z1",  "TopMetal1", z1_bus.center()),
        ("z2",  "TopMetal1", z2_bus.center()),
        ("bp",  "Metal5",    bp_bus.center()),
        ("hp",  "Metal5",    hp_bus.center()),
        ("vss", "Metal1",    db.DPoint(middle.center().x, middle.top)),
    ]
    for name, metal, point in ports:
        text = db.DText(name, db.DTrans(db.DVector(point.x, point.y)))
        top.shapes(text_layer[metal]).insert(text)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
