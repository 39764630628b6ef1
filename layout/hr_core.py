# ---------------------------------------------------------------------------
# hr_core.py  klayout.db script drawing the hr_core layout
# ---------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT_KLAYOUT, "python"))
sys.path.append(os.path.join(KIT_KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "hr_core.gds")

# ---------------------------------------------------------------------------
# Devices, as in cells/hr_core.spice (width and length in um)
# ---------------------------------------------------------------------------
# The floorplan below follows these, so a resize is an edit here alone.

SWITCH_W,  SWITCH_L,  SWITCH_FINGERS  = 72.0, 0.13, 16
SLICE_N_W, SLICE_N_L, SLICE_N_FINGERS = 64.0, 0.20, 16
SLICE_P_W, SLICE_P_L, SLICE_P_FINGERS = 48.0, 0.20, 8
CAP_SIDE                              = 40.8


def stripe_pitch(length):
    """Pitch of the PCell's fingers: gate, two poly-to-contact spaces and a contact stripe."""
    return round(length + 0.38, 3)


def active_width(length, fingers):
    return round(fingers * stripe_pitch(length) + 0.3, 3)


def device_params(model, width, length, fingers):
    return dict(model=model, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))


def via_count(height, pitch=0.41, size=0.19, margin=0.1):
    """Via1 cuts in a column that keeps margin to both ends of the height given."""
    return int((height - 2 * margin - size) / pitch + 1e-6) + 1


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "NWell":     (31, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_TYPE = 25

# Sheet and via resistances in ohm, typical style of the kit's Magic
# extraction rules
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}
VIA_OHM   = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "PolyCont": 15.0}

# ---------------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------------

SWITCH_STRIPE = stripe_pitch(SWITCH_L)
SWITCH_ACTIVE = active_width(SWITCH_L, SWITCH_FINGERS)
SWITCH_HEIGHT = SWITCH_W / SWITCH_FINGERS          # one finger
LOWER_BAR     = (0.3, SWITCH_HEIGHT / 2 - 0.3)     # Metal2 of the bb side, above the active origin
ROW_BUS       = (SWITCH_HEIGHT / 2 + 0.3, SWITCH_HEIGHT - 0.3)   # Metal2 of the slice side
ROW_TRACK_Y   = (ROW_BUS[0] + ROW_BUS[1]) / 2 - 0.5  # group track and its drop, 1 um

ROW_PITCH    = SWITCH_HEIGHT + 2.6                 # switch rows C, B, A from the bottom
SWITCH_X     = 1.6     # switch active inside its tile
TILE_PITCH   = math.ceil((SWITCH_X + SWITCH_ACTIVE + 0.8) * 10 - 1e-6) / 10   # one LO phase a tile
DUMMY_TILES  = 2       # each side, wider than Magic's 8 um side halo
LO_WIDTH     = 0.8
STUB_WIDTH   = 0.7
# bb stubs of rows C, B, A, centred on the switch
STUB_X       = tuple(round((SWITCH_X + SWITCH_ACTIVE / 2 + 1.35 * k - STUB_WIDTH / 2) * 20) / 20 for k in (-1, 0, 1))
PORT_Y       = -2.5    # bottom edge, where the LO lines start

BUS_Y        = 2 * ROW_PITCH + SWITCH_HEIGHT + 2.4   # first bb track
BUS_WIDTH    = 2.0
BUS_PITCH    = 2.6
VSS_TRACK_Y  = BUS_Y + 8 * BUS_PITCH + 1.5

CAP_PITCH    = 42.0
CAP_Y        = VSS_TRACK_Y + BUS_WIDTH + 0.7
CAP_TRACK_X  = (5.0, 15.0, 25.0, 35.0)   # TopMetal2 track of each cap row inside a column
CAP_TRACK_W  = 3.0

SLICE_ORDER  = [0, 1, 3, 6, 4, 7, 5, 2, 0]   # 0 is a dummy
GROUP_OF     = {1: "a", 2: "a", 3: "b", 4: "b", 5: "b", 6: "c", 7: "c"}
ROW_OF_GROUP = {"c": 0, "b": 1, "a": 2}


def cap_node(row, column):
    """Node of the cap unit at (row, column); rows count up from the bus."""
    return [column, (column + 4) % 8, (11 - column) % 8, 7 - column][row]


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hr_core")
pcells = {}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL_TYPE)).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.22):
    """Fill the box with as many cuts as fit, centred, and return their count."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(layer, x, y, x + size, y + size)
    return columns * rows


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(db.Point(um(x), um(y)))))


# ---------------------------------------------------------------------------
# Switch tile: LO line, three switches, three bb stubs
# ---------------------------------------------------------------------------

SWITCH_PARAMS = device_params("sg13_lv_nmos", SWITCH_W, SWITCH_L, SWITCH_FINGERS)
LO_SPREAD_OHM = 0.4

lo_paths = {}


def switch(x, y, bb_stub, dummy=False):
    """One switch at active origin (x, y). Odd stripes go to the lower bar, even ones to the row bus."""
    place("nmos", x, y, **SWITCH_PARAMS)
    centres = [x + 0.15 + SWITCH_STRIPE * k for k in range(SWITCH_FINGERS + 1)]
    vias = via_count(LOWER_BAR[1] - LOWER_BAR[0])
    for k, c in enumerate(centres):
        box("Metal1", c - 0.13, y + 0.2, c + 0.13, y + SWITCH_HEIGHT - 0.2)
        if k % 2 or dummy and 0 < k < SWITCH_FINGERS:
            lower = y + LOWER_BAR[0] + 0.1
        elif dummy:
            continue
        else:
            lower = y + ROW_BUS[0] + 0.1
        for j in range(vias):
            box("Via1", c - 0.095, lower + 0.41 * j, c + 0.095, lower + 0.19 + 0.41 * j)
    box("Metal2", centres[1] - 0.2, y + LOWER_BAR[0], centres[-2] + 0.2, y + LOWER_BAR[1])

    # gate bar and strap
    box("GatPoly", x + 0.25, y - 0.6, x + 0.56 + (SWITCH_FINGERS - 1) * SWITCH_STRIPE, y - 0.18)
    for k in range(SWITCH_FINGERS):
        c = x + 0.405 + SWITCH_STRIPE * k
        box("Cont", c - 0.08, y - 0.47, c + 0.08, y - 0.31)
    # The strap runs past the last stripe so that a dummy's bridge reaches it.
    # Magic's ext2spice hangs on a floating diffusion node.
    box("Metal1", x - SWITCH_X, y - 0.55, x + SWITCH_ACTIVE - 0.03, y - 0.23)
    if dummy:
        for c in centres[0::2]:
            box("Metal1", c - 0.08, y - 0.3, c + 0.08, y + 0.3)

    # bb stub landing
    cuts("Via2", bb_stub + 0.05, y + LOWER_BAR[0] + 0.05, bb_stub + STUB_WIDTH - 0.05, y + LOWER_BAR[1] - 0.05)


def lo_pad(x, y):
    """M1 to M3 stack where the LO line meets a gate strap; returns its cut counts."""
    box("Metal1", x, y - 0.85, x + LO_WIDTH, y - 0.05)
    box("Metal2", x, y - 0.85, x + LO_WIDTH, y - 0.05)
    vias1 = cuts("Via1", x + 0.1, y - 0.76, x + LO_WIDTH - 0.1, y - 0.14)
    vias2 = cuts("Via2", x + 0.1, y - 0.76, x + LO_WIDTH - 0.1, y - 0.14)
    return vias1, vias2


def switch_tile(x, phase):
    """Tile of one LO phase, or a dummy tile when phase is None."""
    dummy = phase is None
    rows = [ROW_OF_GROUP[g] for g in "cba"]
    path = []
    for row in rows:
        y = row * ROW_PITCH
        switch(x + SWITCH_X, y, x + STUB_X[row], dummy)
        vias1, vias2 = lo_pad(x, y)
        path.append((y - 0.45, vias1, vias2))

    # LO line
    top_y = (len(rows) - 1) * ROW_PITCH - 0.05
    width = LO_WIDTH
    box("Metal3", x, PORT_Y, x + width, top_y)
    if not dummy:
        label("Metal3", f"lo{phase}", x + width / 2, PORT_Y + 0.2)
        lo_paths[phase] = (width, path)

    # bb stubs up to the top of the vss track
    stub_top = VSS_TRACK_Y + BUS_WIDTH - 0.1
    for row in rows:
        sx = x + STUB_X[row]
        box("Metal3", sx, row * ROW_PITCH + 0.3, sx + STUB_WIDTH, stub_top)
        if dummy:
            track_y = VSS_TRACK_Y
        else:
            node = (phase + {2: 1, 1: 0, 0: -1}[row]) % 8
            track_y = BUS_Y + node * BUS_PITCH
        cuts("Via3", sx + 0.05, track_y + 0.1, sx + STUB_WIDTH - 0.05, track_y + BUS_WIDTH - 0.1)


def lo_resistance(width, path):
    """Port to the far switch: the M3 run, its stack and the strap to the middle of the poly contacts."""
    far_y, vias1, vias2 = max(path)
    run = (far_y - PORT_Y) / width * SHEET_OHM["Metal3"]
    stack = VIA_OHM["Via2"] / vias2 + VIA_OHM["Via1"] / vias1
    strap_length = SWITCH_X + 0.34 + (SWITCH_FINGERS - 1) / 2 * SWITCH_STRIPE
    strap = strap_length / 0.32 * SHEET_OHM["Metal1"]
    contacts = VIA_OHM["PolyCont"] / SWITCH_FINGERS
    return run + stack + strap + contacts


# ---------------------------------------------------------------------------
# Slice: NMOS below the ptap strip, PMOS above the ntap strip
# ---------------------------------------------------------------------------

SLICE_N = device_params("sg13_lv_nmos", SLICE_N_W, SLICE_N_L, SLICE_N_FINGERS)
SLICE_P = device_params("sg13_lv_pmos", SLICE_P_W, SLICE_P_L, SLICE_P_FINGERS)
N_STRIPE, P_STRIPE = stripe_pitch(SLICE_N_L), stripe_pitch(SLICE_P_L)
N_ACTIVE, P_ACTIVE = active_width(SLICE_N_L, SLICE_N_FINGERS), active_width(SLICE_P_L, SLICE_P_FINGERS)
N_HEIGHT, P_HEIGHT = SLICE_N_W / SLICE_N_FINGERS, SLICE_P_W / SLICE_P_FINGERS
N_Y    = 0.0
PTAP_Y = N_Y + N_HEIGHT + 0.6
NTAP_Y = PTAP_Y + 2.0
P_Y    = NTAP_Y + 1.6
SLICE_PITCH = math.ceil((max(N_ACTIVE, P_ACTIVE) + 1.46) * 10 - 1e-6) / 10


def slice_devices(x, index):
    dummy = index == 0

    # NMOS, gate strap below
    place("nmos", x, N_Y, **SLICE_N)
    centres = [x + 0.15 + N_STRIPE * k for k in range(SLICE_N_FINGERS + 1)]
    box("GatPoly", x + 0.29, N_Y - 0.6, x + 0.59 + (SLICE_N_FINGERS - 1) * N_STRIPE, N_Y - 0.18)
    for k in range(SLICE_N_FINGERS):
        c = x + 0.44 + N_STRIPE * k
        box("Cont", c - 0.08, N_Y - 0.47, c + 0.08, N_Y - 0.31)
    box("Metal1", x - 0.6, N_Y - 0.55, x + N_ACTIVE - 0.22, N_Y - 0.23)
    for k, c in enumerate(centres):
        if k % 2 == 0 or dummy:
            box("Metal1", c - 0.08, N_Y + N_HEIGHT - 0.1, c + 0.08, PTAP_Y + 0.3)
        else:
            box("Metal1", c - 0.13, N_Y + 0.3, c + 0.13, N_Y + N_HEIGHT - 0.3)
            for j in range(via_count(N_HEIGHT - 0.6)):
                box("Via1", c - 0.095, N_Y + 0.4 + 0.41 * j, c + 0.095, N_Y + 0.59 + 0.41 * j)
    if dummy:
        box("Metal1", x - 0.6, N_Y - 0.55, x - 0.3, PTAP_Y + 0.6)
    else:
        box("Metal2", centres[1] - 0.2, N_Y + 0.3, centres[-2] + 0.2, N_Y + N_HEIGHT - 0.3)
        label("Metal1", f"gn{index}", x + 1.0, N_Y - 0.39)

    # PMOS, gate strap above
    place("pmos", x, P_Y, **SLICE_P)
    centres = [x + 0.15 + P_STRIPE * k for k in range(SLICE_P_FINGERS + 1)]
    p_top = P_Y + P_HEIGHT
    box("GatPoly", x + 0.29, p_top + 0.18, x + 0.59 + (SLICE_P_FINGERS - 1) * P_STRIPE, p_top + 0.6)
    for k in range(SLICE_P_FINGERS):
        c = x + 0.44 + P_STRIPE * k
        box("Cont", c - 0.08, p_top + 0.31, c + 0.08, p_top + 0.47)
    box("Metal1", x - 0.6, p_top + 0.23, x + P_ACTIVE - 0.14, p_top + 0.55)
    for k, c in enumerate(centres):
        if k % 2 == 0 or dummy:
            box("Metal1", c - 0.08, NTAP_Y + 0.7, c + 0.08, P_Y + 0.1)
        else:
            box("Metal1", c - 0.13, P_Y + 0.3, c + 0.13, p_top - 0.3)
            for j in range(via_count(P_HEIGHT - 0.6)):
                box("Via1", c - 0.095, P_Y + 0.4 + 0.41 * j, c + 0.095, P_Y + 0.59 + 0.41 * j)
    if dummy:
        box("Metal1", x - 0.6, NTAP_Y + 0.4, x - 0.3, p_top + 0.55)
        return
    box("Metal2", centres[1] - 0.2, P_Y + 0.3, centres[-2] + 0.2, p_top - 0.3)
    label("Metal1", f"gp{index}", x + 2.0, p_top + 0.39)

    # output strap to its group's track
    sx = x + 0.9
    box("Metal3", sx, N_Y + 0.3, sx + 0.8, 2 * ROW_PITCH + ROW_TRACK_Y + 1.0)
    cuts("Via2", sx + 0.05, N_Y + 0.35, sx + 0.75, N_Y + N_HEIGHT - 0.35)
    cuts("Via2", sx + 0.05, P_Y + 0.35, sx + 0.75, p_top - 0.35)
    track_y = ROW_OF_GROUP[GROUP_OF[index]] * ROW_PITCH + ROW_TRACK_Y
    cuts("Via3", sx + 0.05, track_y + 0.05, sx + 0.75, track_y + 0.95)


# ---------------------------------------------------------------------------
# Capacitor array, common centroid, bottom plates on one Metal5 sheet
# ---------------------------------------------------------------------------

def cap_array(x0):
    width = 8 * CAP_PITCH - (CAP_PITCH - CAP_SIDE)
    box("Metal5", x0 - 0.6, VSS_TRACK_Y, x0 + width + 0.6, CAP_Y + 3 * CAP_PITCH + CAP_SIDE + 0.6)
    for row in range(4):
        for column in range(8):
            x = x0 + column * CAP_PITCH
            y = CAP_Y + row * CAP_PITCH
            place("cmim", x, y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
            node = cap_node(row, column)
            tx = x + CAP_TRACK_X[row] - CAP_TRACK_W / 2
            track_y = BUS_Y + node * BUS_PITCH
            box("TopMetal2", tx, track_y, tx + CAP_TRACK_W, y + CAP_SIDE / 2 + 3.0)
            for j in range(3):
                vy = y + CAP_SIDE / 2 - 2.45 + 1.96 * j
                box("TopVia2", tx + 1.05, vy, tx + 1.95, vy + 0.9)
            place("via_stack", tx + CAP_TRACK_W / 2, track_y + BUS_WIDTH / 2,
                  b_layer="Metal4", t_layer="TopMetal2", vn_columns=3, vn_rows=3,
                  vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)
    # arrays above 3 x 3 cuts take the wider V4.b1 spacing
    cuts("Via4", x0, VSS_TRACK_Y + 0.1, x0 + width, VSS_TRACK_Y + BUS_WIDTH - 0.1, space=0.29)
    return width


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

def build():
    cap_width = cap_array(0.0)

    slice_width = len(SLICE_ORDER) * SLICE_PITCH
    tiles = DUMMY_TILES * 2 + 8
    switch_width = tiles * TILE_PITCH
    active_width = slice_width + 8.4 + switch_width
    x_slice = round((cap_width - active_width) / 2, 1)
    x_drop = x_slice + slice_width + 1.6
    x_spine = x_drop + 3.0
    x_switch = x_spine + 2.8
    x_end = x_switch + switch_width

    # slices
    for n, index in enumerate(SLICE_ORDER):
        slice_devices(x_slice + n * SLICE_PITCH + 0.6, index)
    place("ptap1", x_slice, PTAP_Y, w=f"{slice_width + 3.0:.2f}u", l="0.78u")
    box("Metal1", x_slice, PTAP_Y + 0.11, x_spine + 1.0, PTAP_Y + 0.67)
    place("ntap1", x_slice, NTAP_Y, w=f"{slice_width:.2f}u", l="1u")
    box("Metal1", x_slice, NTAP_Y + 0.11, x_slice + slice_width, NTAP_Y + 0.89)
    box("NWell", x_slice - 0.4, NTAP_Y - 0.4, x_slice + slice_width + 0.4, P_Y + P_HEIGHT + 0.4)
    label("Metal1", "vdd", x_slice + 0.3, NTAP_Y + 0.5)

    # group tracks and their drops to the row buses
    for group, row in ROW_OF_GROUP.items():
        y = row * ROW_PITCH + ROW_TRACK_Y
        box("Metal4", x_slice, y, x_drop + 1.0, y + 1.0)
        label("Metal4", f"s{group}", x_slice + 0.5, y + 0.5)
        box("Metal3", x_drop, y, x_drop + 1.0, y + 1.0)
        cuts("Via3", x_drop + 0.1, y + 0.1, x_drop + 0.9, y + 0.9)
        cuts("Via2", x_drop + 0.1, y + 0.1, x_drop + 0.9, y + 0.9)
        box("Metal2", x_drop, row * ROW_PITCH + ROW_BUS[0], x_end, row * ROW_PITCH + ROW_BUS[1])

    # switch array
    phases = [None] * DUMMY_TILES + list(range(8)) + [None] * DUMMY_TILES
    for n, phase in enumerate(phases):
        switch_tile(x_switch + n * TILE_PITCH, phase)

    # substrate taps between the switch rows, tied by the spine
    for row in range(4):
        y = row * ROW_PITCH - 1.9 if row == 0 else (row - 1) * ROW_PITCH + SWITCH_HEIGHT + 0.6
        place("ptap1", x_spine, y, w=f"{x_end - x_spine:.2f}u", l="0.78u")
        box("Metal1", x_spine, y + 0.11, x_end, y + 0.67)
    spine_top = 2 * ROW_PITCH + SWITCH_HEIGHT + 1.27
    box("Metal1", x_spine, -1.79, x_spine + 1.0, spine_top)
    label("Metal1", "vss", x_spine + 0.5, 0.0)
    box("Metal2", x_spine, spine_top - 0.8, x_spine + 1.0, spine_top)
    cuts("Via1", x_spine + 0.1, spine_top - 0.7, x_spine + 0.9, spine_top - 0.1)
    cuts("Via2", x_spine + 0.1, spine_top - 0.7, x_spine + 0.9, spine_top - 0.1)
    box("Metal3", x_spine, spine_top - 0.8, x_spine + 1.0, VSS_TRACK_Y + BUS_WIDTH)
    cuts("Via3", x_spine + 0.1, VSS_TRACK_Y + 0.1, x_spine + 0.9, VSS_TRACK_Y + BUS_WIDTH - 0.1)

    # bb bus and vss track across the core
    for node in range(8):
        y = BUS_Y + node * BUS_PITCH
        box("Metal4", -0.6, y, cap_width + 0.6, y + BUS_WIDTH)
        label("Metal4", f"bb{node}", 0.0, y + BUS_WIDTH / 2)
    box("Metal4", -0.6, VSS_TRACK_Y, cap_width + 0.6, VSS_TRACK_Y + BUS_WIDTH)

    return cap_width


def main():
    build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)

    resistance = {q: lo_resistance(*lo_paths[q]) for q in range(8)}
    spread = max(resistance.values()) - min(resistance.values())
    for q in range(8):
        print(f"lo{q}_ohm = {resistance[q]:.3f}")
    print(f"lo_res_spread_ohm = {spread:.3f}")
    width, height = top.bbox().width() / 1000, top.bbox().height() / 1000
    print(f"core_width_um = {width:.2f}")
    print(f"core_height_um = {height:.2f}")
    print(f"core_area_mm2 = {width * height * 1e-6:.4f}")
    if spread > LO_SPREAD_OHM:
        print(f"hr_core: the LO lines differ by {spread:.3f} ohm, more than {LO_SPREAD_OHM}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
