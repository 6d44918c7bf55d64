"""Draws the hand-placed blocks of the cupchop core with IHP's PCells.

Each block is a function that fills its own top cell and labels its ports on metal there.
main() writes one GDS a block under build/layout. Devices are PCell variants of the kit's
SG13_dev library, created one at a time, and the wiring is plain rectangles.
"""
import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/layout"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, LABEL = 2, 25

# cut size, cut space, enclosure by the metals below and above
CUTS = {
    "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
    "Via4": (0.19, 0.22, 0.05), "TopVia2": (0.9, 1.06, 0.5),
}
BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia2": "TopMetal1"}
ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5", "TopVia2": "TopMetal2"}


def rect(cell, layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
    box = trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(LAYERS[layer], 0)).insert(box)


def pin(cell, layer, x1, y1, x2, y2, name):
    box = db.DBox(x1, y1, x2, y2)
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(LAYERS[layer], PIN)).insert(box)
    for purpose in (PIN, LABEL):
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        cell.shapes(cell.layout().layer(LAYERS[layer], purpose)).insert(text)


def via(cell, cut, x, y, columns=1, rows=1, trans=db.DCplxTrans()):
    """An array of cuts centred on (x, y), with both metals enclosing it."""
    size, space, enclosure = CUTS[cut]
    pitch = size + space
    width = columns * pitch - space
    height = rows * pitch - space
    left, bottom = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * pitch, bottom + row * pitch
            rect(cell, cut, cx, cy, cx + size, cy + size, trans)
    for metal in (BELOW[cut], ABOVE[cut]):
        rect(cell, metal, left - enclosure, bottom - enclosure, left + width + enclosure,
             bottom + height + enclosure, trans)


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def shift(x, y):
    return db.DCplxTrans(1, 0, False, x, y)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), shift(x, y)))


# ---------------------------------------------------------------- chopper_in

# Switch column, in um from the NMOS active's lower left corner. The PMOS sits above it and
# the source/drain strips of both devices run straight through the gap between them. Even
# strips go to the input, odd ones to the plate.
SWITCH_WIDTH, FINGERS = 20.0, 4
FINGER = SWITCH_WIDTH / FINGERS
FINGER_PITCH = 0.51
STRIPS = [0.15 + FINGER_PITCH * k for k in range(FINGERS + 1)]
DEVICE = FINGER_PITCH * FINGERS + 0.3
GATE_X = (0.34, 0.47 + FINGER_PITCH * (FINGERS - 1))
GATE_MIDDLE = sum(GATE_X) / 2
NMOS_Y, PMOS_Y = 0.0, FINGER + 3.0
TRACK_PLATE, TRACK_OUTER, TRACK_INNER = FINGER + 0.69, FINGER + 1.39, FINGER + 2.09
TRACK_HALF = 0.19
BRIDGE_Y = (FINGER + 1.64, FINGER + 1.84)  # Metal3 crossing between the two input tracks
PTAP_Y, NTAP_Y = -2.2, PMOS_Y + FINGER + 1.3
BOTTOM, TOP = -3.6, NTAP_Y + 1.9
COLUMN_PITCH = DEVICE + 1.68
AXIS = COLUMN_PITCH + DEVICE + 1.2  # signal axis, between the p-side and n-side switches


def gate_contact(cell, y_bar, trans):
    """Poly bar across the fingers, with a contact, a Metal1 pad and a Via1 in its middle."""
    rect(cell, "GatPoly", GATE_X[0], y_bar, GATE_X[1], y_bar + 0.44, trans)
    rect(cell, "Cont", GATE_MIDDLE - 0.08, y_bar + 0.14, GATE_MIDDLE + 0.08, y_bar + 0.30, trans)
    rect(cell, "Metal1", GATE_MIDDLE - 0.16, y_bar + 0.04, GATE_MIDDLE + 0.16, y_bar + 0.40, trans)
    rect(cell, "Via1", GATE_MIDDLE - 0.095, y_bar + 0.125, GATE_MIDDLE + 0.095, y_bar + 0.315, trans)


def transmission_gate(cell, nmos, pmos, x, mirror, track):
    trans = db.DCplxTrans(1, 180, True, x, 0) if mirror else shift(x, 0)
    for child, y in ((nmos, NMOS_Y), (pmos, PMOS_Y)):
        cell.insert(db.DCellInstArray(child.cell_index(), trans * shift(0, y)))

    gate_contact(cell, NMOS_Y - 0.62, trans)
    rect(cell, "Metal2", GATE_MIDDLE - 0.1, BOTTOM, GATE_MIDDLE + 0.1, NMOS_Y - 0.25, trans)
    gate_contact(cell, PMOS_Y + FINGER + 0.18, trans)
    rect(cell, "Metal2", GATE_MIDDLE - 0.1, PMOS_Y + FINGER + 0.25, GATE_MIDDLE + 0.1, TOP, trans)

    # source and drain strips through the gap
    for index, strip in enumerate(STRIPS):
        level = TRACK_PLATE if index % 2 else track
        rect(cell, "Metal1", strip - 0.105, NMOS_Y + FINGER - 0.2, strip + 0.105, PMOS_Y + 0.2, trans)
        rect(cell, "Via1", strip - 0.095, level - 0.095, strip + 0.095, level + 0.095, trans)


def track(cell, layer, x1, x2, y):
    rect(cell, layer, x1, y - TRACK_HALF, x2, y + TRACK_HALF)


def chopper_in(layout):
    cell = layout.create_cell("chopper_in")
    size = {"w": f"{SWITCH_WIDTH:g}u", "l": "0.13u", "ng": str(FINGERS)}
    nmos = device(layout, "nmos", **size)
    pmos = device(layout, "pmos", **size)
    left, right = -1.0, 2 * AXIS + 1.0
    inner = COLUMN_PITCH

    # plp switches left of the axis, pln switches mirrored on the right, inp's outermost
    switches = [(0.0, False, TRACK_OUTER, "ci1"), (inner, False, TRACK_INNER, "ci4"),
                (2 * AXIS - inner, True, TRACK_INNER, "ci3"), (2 * AXIS, True, TRACK_OUTER, "ci2")]
    for x, mirror, level, gate in switches:
        transmission_gate(cell, nmos, pmos, x, mirror, level)
        middle = x - GATE_MIDDLE if mirror else x + GATE_MIDDLE
        pin(cell, "Metal2", middle - 0.1, BOTTOM, middle + 0.1, BOTTOM + 0.4, gate)
        pin(cell, "Metal2", middle - 0.1, TOP - 0.4, middle + 0.1, TOP, gate + "b")

    # wells and taps
    rect(cell, "NWell", left, PMOS_Y - 0.31, right, NTAP_Y + 1.24)
    rect(cell, "pSD", -0.18, PMOS_Y - 0.3, 2 * AXIS + 0.18, PMOS_Y + FINGER + 0.3)
    place(cell, device(layout, "ptap1", w=f"{right - left:g}u", l="1u"), left, PTAP_Y)
    place(cell, device(layout, "ntap1", w=f"{right - left:g}u", l="1u"), left, NTAP_Y)
    pin(cell, "Metal1", left + 0.2, PTAP_Y + 0.1, left + 1.2, PTAP_Y + 0.9, "vss")
    pin(cell, "Metal1", left + 0.2, NTAP_Y + 0.1, left + 1.2, NTAP_Y + 0.9, "vdd")

    # plate tracks, one a side
    near, far = AXIS - 0.455, AXIS + 0.455
    track(cell, "Metal2", left, near, TRACK_PLATE)
    track(cell, "Metal2", far, right, TRACK_PLATE)
    pin(cell, "Metal2", left, TRACK_PLATE - TRACK_HALF, left + 0.4, TRACK_PLATE + TRACK_HALF, "plp")
    pin(cell, "Metal2", right - 0.4, TRACK_PLATE - TRACK_HALF, right, TRACK_PLATE + TRACK_HALF, "pln")

    # inputs: inp runs outer-left to inner-right on Metal2, inn crosses it on a Metal3 bridge
    track(cell, "Metal2", left, AXIS + 0.1, TRACK_OUTER)
    rect(cell, "Metal2", AXIS - 0.1, TRACK_OUTER - TRACK_HALF, AXIS + 0.1, TRACK_INNER + TRACK_HALF)
    track(cell, "Metal2", AXIS - 0.1, 2 * AXIS - inner + 0.3, TRACK_INNER)
    track(cell, "Metal2", far, right, TRACK_OUTER)
    track(cell, "Metal2", inner - 0.3, near, TRACK_INNER)
    bridge = AXIS - 0.6, AXIS + 0.6
    for x, y in ((bridge[1], TRACK_OUTER), (bridge[0], TRACK_INNER)):
        rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, "Metal3", x - 0.1, min(y - 0.145, BRIDGE_Y[0]), x + 0.1, max(y + 0.145, BRIDGE_Y[1]))
    rect(cell, "Metal3", bridge[0] - 0.1, BRIDGE_Y[0], bridge[1] + 0.1, BRIDGE_Y[1])
    pin(cell, "Metal2", left, TRACK_OUTER - TRACK_HALF, left + 0.4, TRACK_OUTER + TRACK_HALF, "inp")
    pin(cell, "Metal2", right - 0.4, TRACK_OUTER - TRACK_HALF, right, TRACK_OUTER + TRACK_HALF, "inn")
    return cell


# ---------------------------------------------------------------- cap_array

# Unit cap_cmim of 18.2 um on a 20.4 um pitch. The core is 7 columns by 6 rows inside a
# ring of dummies; letters give the side of each core unit, bottom row first, and F marks
# the feedback units. Turning the array by 180 degrees swaps p and n everywhere.
UNIT = 18.2
PITCH = 20.4
CORE = ["npnpnpn", "pnpnpnp", "pnpFpnp", "npnFnpn", "npnpnpn", "pnpnpnp"]
COLUMNS, ROWS = len(CORE[0]) + 2, len(CORE) + 2
CENTRE = UNIT / 2
# strap x spans within a unit (p side)
STRIP_TM2 = (2.1, 6.1)
STRIP_M4 = (3.0, 6.0)
STRIP_FB = (8.1, 10.1)
VG_BUS = (-10.5, -6.5)  # TopMetal2, below the array for p and above it for n
PL_BUS = (-14.0, -11.0)  # Metal3
FB_END = -16.0


def core_units():
    """(column, row, side, feedback) for every unit inside the dummy ring."""
    units = []
    for row, letters in enumerate(CORE):
        for column, letter in enumerate(letters):
            if letter == "F":
                units.append((column + 1, row + 1, "p" if row < len(CORE) // 2 else "n", True))
            else:
                units.append((column + 1, row + 1, letter, False))
    turned = {(COLUMNS - 1 - c, ROWS - 1 - r, "n" if side == "p" else "p", f) for c, r, side, f in units}
    assert turned == set(units), "the core must turn into itself with p and n swapped"
    return units


def dummy_bridge(cell, stack, trans):
    """Ties a dummy's top plate to its bottom plate through a via stack outside the MIM.

    TopMetal1 cannot leave the MIM (MIM.e), so the tie climbs to TopMetal2 and comes back down.
    """
    cell.insert(db.DCellInstArray(stack.cell_index(), trans * shift(CENTRE, -3.1)))
    rect(cell, "Metal5", CENTRE - 0.31, -3.1, CENTRE + 0.31, -0.6, trans)
    via(cell, "TopVia2", CENTRE, 2.1, trans=trans)
    rect(cell, "TopMetal2", CENTRE - 1.0, -4.1, CENTRE + 1.0, 3.05, trans)


def cap_array(layout):
    cell = layout.create_cell("cap_array")
    unit = device(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    stack = device(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1,
                   vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    width, height = (COLUMNS - 1) * PITCH + UNIT, (ROWS - 1) * PITCH + UNIT
    turn = db.DCplxTrans(1, 180, False, width, height)

    for column in range(COLUMNS):
        for row in range(ROWS):
            place(cell, unit, column * PITCH, row * PITCH)

    # dummy ring: bottom plates joined by Metal5 straps, each top plate tied down on the outside
    for column in range(COLUMNS):
        for row in range(ROWS):
            if 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1:
                continue
            x, y = column * PITCH, row * PITCH
            if column == 0:
                angle = 270
            elif column == COLUMNS - 1:
                angle = 90
            else:
                angle = 0 if row == 0 else 180
            outward = shift(x + CENTRE, y + CENTRE) * db.DCplxTrans(1, angle, False, 0, 0) \
                * shift(-CENTRE, -CENTRE)
            dummy_bridge(cell, stack, outward)
            if column < COLUMNS - 1 and row in (0, ROWS - 1):
                rect(cell, "Metal5", x + UNIT, y + CENTRE - 2, x + PITCH, y + CENTRE + 2)
            if row < ROWS - 1 and column in (0, COLUMNS - 1):
                rect(cell, "Metal5", x + CENTRE - 2, y + UNIT, x + CENTRE + 2, y + PITCH)
    pin(cell, "TopMetal2", -4.1, CENTRE - 1.0, -2.1, CENTRE + 1.0, "vss")

    # The p-side wiring leaves below the array. The n side is the same wiring turned around.
    units = [(c, r, f) for c, r, side, f in core_units() if side == "p"]
    for side, trans in (("p", db.DCplxTrans()), ("n", turn)):
        for column in range(1, COLUMNS - 1):
            x = column * PITCH
            rows = [r for c, r, f in units if c == column]
            plates = [r for c, r, f in units if c == column and not f]
            # top plates
            x1, x2 = x + STRIP_TM2[0], x + STRIP_TM2[1]
            rect(cell, "TopMetal2", x1, VG_BUS[0], x2, max(rows) * PITCH + UNIT - 0.5, trans)
            for r in rows:
                for offset in (-7, -5, -3, -1, 1, 3, 5, 7):
                    via(cell, "TopVia2", (x1 + x2) / 2, r * PITCH + CENTRE + offset, 2, 1, trans)
            # bottom plates
            x1, x2 = x + STRIP_M4[0], x + STRIP_M4[1]
            rect(cell, "Metal4", x1, PL_BUS[0], x2, max(plates) * PITCH + CENTRE + 1.0, trans)
            via(cell, "Via3", (x1 + x2) / 2, sum(PL_BUS) / 2, 6, 3, trans)
            for r in plates:
                via(cell, "Via4", (x1 + x2) / 2, r * PITCH + CENTRE, 6, 3, trans)
        rect(cell, "TopMetal2", PITCH + STRIP_TM2[0], VG_BUS[0],
             (COLUMNS - 2) * PITCH + STRIP_TM2[1], VG_BUS[1], trans)
        rect(cell, "Metal3", PITCH + STRIP_M4[0], PL_BUS[0],
             (COLUMNS - 2) * PITCH + STRIP_M4[1], PL_BUS[1], trans)

        # feedback unit, straight down the middle column
        fb_column, fb_row = next((c, r) for c, r, f in units if f)
        x1, x2 = fb_column * PITCH + STRIP_FB[0], fb_column * PITCH + STRIP_FB[1]
        rect(cell, "Metal4", x1, FB_END, x2, fb_row * PITCH + CENTRE + 1.0, trans)
        via(cell, "Via4", (x1 + x2) / 2, fb_row * PITCH + CENTRE, 4, 3, trans)

        labels = [("TopMetal2", PITCH + STRIP_TM2[0], VG_BUS, "vg"),
                  ("Metal3", PITCH + STRIP_M4[0], PL_BUS, "pl"),
                  ("Metal4", x1, (FB_END, FB_END + 1.0), "fb")]
        for layer, x, span, stem in labels:
            box = trans * db.DBox(x, span[0], x + 2.0, span[1])
            pin(cell, layer, box.left, box.bottom, box.right, box.top, stem + side)
    return cell


BLOCKS = {"chopper_in": chopper_in, "cap_array": cap_array}

# block, x offset (um) and magnification in the picture of the core
PICTURE = [("cap_array", 0, 1), ("chopper_in", 200, 5)]


def picture(path):
    """Renders the drawn blocks side by side with the kit's layer colours."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, x, magnification in PICTURE:
        drawn = db.Layout()
        drawn.read(str(OUTPUT / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(drawn.cell(name))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(magnification, 0, False, x, 40)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layer_props(str(KIT_PYTHON.parent / "tech/sg13g2.lyp"))
    view.show_layout(layout, False)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), 1200, 760, 0, 0, 0, db.DBox(), False)


def main(arguments):
    if arguments[:1] == ["--picture"]:
        picture(arguments[1])
        return
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in arguments or BLOCKS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = BLOCKS[name](layout)
        layout.write(str(OUTPUT / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
