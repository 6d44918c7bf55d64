"""Draws the hand-placed blocks of the cupchop core with IHP's PCells.

Each block is a function that fills its own top cell and labels its ports on metal there.
main() writes one GDS a block under build/layout. Devices are PCell variants of the kit's
SG13_dev library, created one at a time, and the wiring is plain rectangles.
"""
import sys
from pathlib import Path

from draw_ota import ota
from primitives import KIT_PYTHON, db, device, pin, place, rect, shift, track, via

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/layout"


# ---------------------------------------------------------------- choppers

FINGER_PITCH = 0.51
TRACK_HALF = 0.19


class Switches:
    """Switch column of a chopper, in um from the NMOS active's lower left corner.

    The PMOS sits above the NMOS and the source/drain strips of both devices run straight
    through the gap between them. Even strips go to the input, odd ones to the plate.
    """

    def __init__(self, width, fingers):
        self.width, self.fingers = width, fingers
        self.finger = finger = width / fingers
        self.strips = [0.15 + FINGER_PITCH * k for k in range(fingers + 1)]
        self.device = FINGER_PITCH * fingers + 0.3
        self.gate_x = (0.34, 0.47 + FINGER_PITCH * (fingers - 1))
        self.gate_middle = sum(self.gate_x) / 2
        self.nmos_y, self.pmos_y = 0.0, finger + 3.0
        self.track_plate = finger + 0.69
        self.track_outer, self.track_inner = finger + 1.39, finger + 2.09
        self.bridge_y = (finger + 1.64, finger + 1.84)  # Metal3 crossing between the two input tracks
        self.ptap_y, self.ntap_y = -2.2, self.pmos_y + finger + 1.3
        self.bottom, self.top = -3.6, self.ntap_y + 1.9
        self.column_pitch = self.device + 1.68
        self.axis = self.column_pitch + self.device + 1.2  # between the p-side and n-side switches
        self.left, self.right = -1.0, 2 * self.axis + 1.0

    def columns(self):
        """(x, mirrored, input track) of the four columns, left to right."""
        inner, axis = self.column_pitch, self.axis
        return [(0.0, False, self.track_outer), (inner, False, self.track_inner),
                (2 * axis - inner, True, self.track_inner), (2 * axis, True, self.track_outer)]

    def gate_line(self, x, mirror):
        middle = x - self.gate_middle if mirror else x + self.gate_middle
        return middle - 0.1, middle + 0.1


CHOPPER_IN = Switches(20.0, 4)
CHOPPER_FB = Switches(4.0, 2)


def gate_contact(cell, y_bar, trans, switches=CHOPPER_IN):
    """Poly bar across the fingers, with a contact, a Metal1 pad and a Via1 in its middle."""
    gate_x, middle = switches.gate_x, switches.gate_middle
    rect(cell, "GatPoly", gate_x[0], y_bar, gate_x[1], y_bar + 0.44, trans)
    rect(cell, "Cont", middle - 0.08, y_bar + 0.14, middle + 0.08, y_bar + 0.30, trans)
    rect(cell, "Metal1", middle - 0.16, y_bar + 0.04, middle + 0.16, y_bar + 0.40, trans)
    rect(cell, "Via1", middle - 0.095, y_bar + 0.125, middle + 0.095, y_bar + 0.315, trans)


def transmission_gate(cell, nmos, pmos, x, mirror, track, switches=CHOPPER_IN):
    s = switches
    trans = db.DCplxTrans(1, 180, True, x, 0) if mirror else shift(x, 0)
    for child, y in ((nmos, s.nmos_y), (pmos, s.pmos_y)):
        cell.insert(db.DCellInstArray(child.cell_index(), trans * shift(0, y)))

    gate_contact(cell, s.nmos_y - 0.62, trans, s)
    rect(cell, "Metal2", s.gate_middle - 0.1, s.bottom, s.gate_middle + 0.1, s.nmos_y - 0.25, trans)
    gate_contact(cell, s.pmos_y + s.finger + 0.18, trans, s)
    rect(cell, "Metal2", s.gate_middle - 0.1, s.pmos_y + s.finger + 0.25, s.gate_middle + 0.1, s.top,
         trans)

    # source and drain strips through the gap
    for index, strip in enumerate(s.strips):
        level = s.track_plate if index % 2 else track
        rect(cell, "Metal1", strip - 0.105, s.nmos_y + s.finger - 0.2, strip + 0.105, s.pmos_y + 0.2,
             trans)
        rect(cell, "Via1", strip - 0.095, level - 0.095, strip + 0.095, level + 0.095, trans)


def switch_quad(layout, name, s, plates, inputs):
    """Four transmission gates with their wells, tap rows and signal tracks, gates unlabelled.

    The two switches of the p plate stand left of the signal axis and those of the n plate are
    mirrored on the right. The first input reaches the outer columns and the second the inner
    ones, crossing the first on a Metal3 bridge at the axis.
    """
    cell = layout.create_cell(name)
    size = {"w": f"{s.width:g}u", "l": "0.13u", "ng": str(s.fingers)}
    nmos = device(layout, "nmos", **size)
    pmos = device(layout, "pmos", **size)
    left, right, axis = s.left, s.right, s.axis
    inner = s.column_pitch
    for x, mirror, level in s.columns():
        transmission_gate(cell, nmos, pmos, x, mirror, level, s)

    # wells and taps
    rect(cell, "NWell", left, s.pmos_y - 0.31, right, s.ntap_y + 1.24)
    rect(cell, "pSD", -0.18, s.pmos_y - 0.3, 2 * axis + 0.18, s.pmos_y + s.finger + 0.3)
    place(cell, device(layout, "ptap1", w=f"{right - left:g}u", l="1u"), left, s.ptap_y)
    place(cell, device(layout, "ntap1", w=f"{right - left:g}u", l="1u"), left, s.ntap_y)
    pin(cell, "Metal1", left + 0.2, s.ptap_y + 0.1, left + 1.2, s.ptap_y + 0.9, "vss")
    pin(cell, "Metal1", left + 0.2, s.ntap_y + 0.1, left + 1.2, s.ntap_y + 0.9, "vdd")

    # plate tracks, one a side
    plate, outer, inner_track = s.track_plate, s.track_outer, s.track_inner
    near, far = axis - 0.455, axis + 0.455
    track(cell, "Metal2", left, near, plate, TRACK_HALF)
    track(cell, "Metal2", far, right, plate, TRACK_HALF)
    pin(cell, "Metal2", left, plate - TRACK_HALF, left + 0.4, plate + TRACK_HALF, plates[0])
    pin(cell, "Metal2", right - 0.4, plate - TRACK_HALF, right, plate + TRACK_HALF, plates[1])

    # inputs
    track(cell, "Metal2", left, axis + 0.1, outer, TRACK_HALF)
    rect(cell, "Metal2", axis - 0.1, outer - TRACK_HALF, axis + 0.1, inner_track + TRACK_HALF)
    track(cell, "Metal2", axis - 0.1, 2 * axis - inner + 0.3, inner_track, TRACK_HALF)
    track(cell, "Metal2", far, right, outer, TRACK_HALF)
    track(cell, "Metal2", inner - 0.3, near, inner_track, TRACK_HALF)
    bridge = axis - 0.6, axis + 0.6
    for x, y in ((bridge[1], outer), (bridge[0], inner_track)):
        rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, "Metal3", x - 0.1, min(y - 0.145, s.bridge_y[0]), x + 0.1,
             max(y + 0.145, s.bridge_y[1]))
    rect(cell, "Metal3", bridge[0] - 0.1, s.bridge_y[0], bridge[1] + 0.1, s.bridge_y[1])
    pin(cell, "Metal2", left, outer - TRACK_HALF, left + 0.4, outer + TRACK_HALF, inputs[0])
    pin(cell, "Metal2", right - 0.4, outer - TRACK_HALF, right, outer + TRACK_HALF, inputs[1])
    return cell


def chopper_in(layout):
    s = CHOPPER_IN
    cell = switch_quad(layout, "chopper_in", s, ("plp", "pln"), ("inp", "inn"))
    for (x, mirror, _), gate in zip(s.columns(), ("ci1", "ci4", "ci3", "ci2")):
        x1, x2 = s.gate_line(x, mirror)
        pin(cell, "Metal2", x1, s.bottom, x2, s.bottom + 0.4, gate)
        pin(cell, "Metal2", x1, s.top - 0.4, x2, s.top, gate + "b")
    return cell


def chopper_fb(layout):
    s = CHOPPER_FB
    cell = switch_quad(layout, "chopper_fb", s, ("fbp", "fbn"), ("outp", "outn"))

    # Phase B closes the outer columns and phase A the inner ones, so each gate net joins a
    # mirrored pair on a Metal3 bus below the NMOS row or above the PMOS row.
    lines = [s.gate_line(x, mirror) for x, mirror, _ in s.columns()]
    buses = [((0, 3), s.bottom + 0.9, "cfb"), ((1, 2), s.bottom + 1.7, "cfa"),
             ((0, 3), s.top - 0.9, "cfbb"), ((1, 2), s.top - 1.7, "cfab")]
    for (first, last), y, name in buses:
        x1, x2 = sum(lines[first]) / 2, sum(lines[last]) / 2
        rect(cell, "Metal3", x1 - 0.2, y - 0.15, x2 + 0.2, y + 0.15)
        for x in (x1, x2):
            via(cell, "Via2", x, y)
        end = (s.bottom, s.bottom + 0.4) if y < 0 else (s.top - 0.4, s.top)
        pin(cell, "Metal2", lines[first][0], end[0], lines[first][1], end[1], name)
    return cell


# ---------------------------------------------------------------- cap_array

# Unit cap_cmim of 18.2 um on a 20.4 um pitch. The core is 6 columns by 7 rows inside a
# ring of dummies; letters give the side of each core unit, bottom row first, and F marks
# the feedback units. Mirroring the array about its vertical axis swaps p and n everywhere.
# The columns alternate between the sides, so each side's Cin and its Cfb share one centroid,
# half a pitch from the axis; a mirrored core cannot centre a single Cfb unit a side.
UNIT = 18.2
PITCH = 20.4
CORE = ["pnpnpn", "pnpnpn", "pnpnpn", "pnFFpn", "pnpnpn", "pnpnpn", "pnpnpn"]
COLUMNS, ROWS = len(CORE[0]) + 2, len(CORE) + 2
CENTRE = UNIT / 2
WIDTH = (COLUMNS - 1) * PITCH + UNIT
AXIS = WIDTH / 2
# strap x spans within a unit (p side)
STRIP_TM2 = (2.1, 6.1)
STRIP_M4 = (3.0, 6.0)
STRIP_FB = (8.1, 10.1)

# Tracks below the array, (bottom, top) in um; every port leaves the bottom edge. A side joins
# its columns in its own half on the near track and its column in the far half on a cross
# track, p on the first and n on the second, so that each cross track passes under the other
# side's port. Both far-half straps run down to the second cross track, so the two sides keep
# equal lengths.
VG_NEAR = (-8.5, -6.5)  # TopMetal1
VG_CROSS = ((-12.5, -10.5), (-16.5, -14.5))
PL_NEAR = (-20.5, -18.5)  # Metal3
PL_CROSS = ((-23.5, -21.5), (-26.5, -24.5))
VG_PORT = (AXIS - 5.5, AXIS - 1.5)  # TopMetal2 from the near track down, p side
BOTTOM = -28.5


def core_units():
    """(column, row, side, feedback) for every unit inside the dummy ring."""
    units = []
    for row, letters in enumerate(CORE):
        for column, letter in enumerate(letters):
            if letter == "F":
                units.append((column + 1, row + 1, "p" if column < len(letters) // 2 else "n", True))
            else:
                units.append((column + 1, row + 1, letter, False))
    mirrored = {(COLUMNS - 1 - c, r, "n" if side == "p" else "p", f) for c, r, side, f in units}
    assert mirrored == set(units), "the core must mirror into itself with p and n swapped"
    cin = [(c, r) for c, r, side, f in units if side == "p" and not f]
    cfb = [(c, r) for c, r, side, f in units if side == "p" and f]
    assert len(cfb) == 1 and tuple(sum(x) / len(cin) for x in zip(*cin)) == cfb[0], \
        "Cin and Cfb of a side must share a centroid"
    return units


def dummy_bridge(cell, stack, trans):
    """Ties a dummy's top plate to its bottom plate through a via stack outside the MIM.

    TopMetal1 cannot leave the MIM (MIM.e), so the tie climbs to TopMetal2 and comes back down.
    """
    cell.insert(db.DCellInstArray(stack.cell_index(), trans * shift(CENTRE, -3.1)))
    rect(cell, "Metal5", CENTRE - 0.31, -3.1, CENTRE + 0.31, -0.6, trans)
    via(cell, "TopVia2", CENTRE, 2.1, trans=trans)
    rect(cell, "TopMetal2", CENTRE - 1.0, -4.1, CENTRE + 1.0, 3.05, trans)


def middle(span):
    return sum(span) / 2


def array_side(cell, trans, cross):
    """One side's straps, tracks and ports, drawn as the p side through trans.

    cross picks the cross tracks. The inner column of the near half carries its Metal4 strap
    on down as the plate port.
    """
    units = [(c, r, f) for c, r, side, f in core_units() if side == "p"]
    columns = sorted({c for c, r, f in units})
    near = [c for c in columns if c * PITCH + CENTRE < AXIS]
    far = next(c for c in columns if c not in near)
    vg_cross, pl_cross = VG_CROSS[cross], PL_CROSS[cross]
    port = max(near)

    for column in columns:
        x = column * PITCH
        rows = [r for c, r, f in units if c == column]
        plates = [r for c, r, f in units if c == column and not f]
        # top plates
        x1, x2 = x + STRIP_TM2[0], x + STRIP_TM2[1]
        end = VG_NEAR[0] if column in near else VG_CROSS[1][0]
        rect(cell, "TopMetal2", x1, end, x2, max(rows) * PITCH + UNIT - 0.5, trans)
        for r in rows:
            for offset in (-7, -5, -3, -1, 1, 3, 5, 7):
                via(cell, "TopVia2", (x1 + x2) / 2, r * PITCH + CENTRE + offset, 2, 1, trans)
        via(cell, "TopVia2", (x1 + x2) / 2, middle(VG_NEAR if column in near else vg_cross), 2, 1, trans)
        # bottom plates
        x1, x2 = x + STRIP_M4[0], x + STRIP_M4[1]
        end = BOTTOM if column == port else PL_NEAR[0] if column in near else PL_CROSS[1][0]
        rect(cell, "Metal4", x1, end, x2, max(plates) * PITCH + CENTRE + 1.0, trans)
        levels = ([PL_NEAR] if column in near else []) + ([pl_cross] if column in (port, far) else [])
        for level in levels:
            via(cell, "Via3", (x1 + x2) / 2, middle(level), 6, 3, trans)
        for r in plates:
            via(cell, "Via4", (x1 + x2) / 2, r * PITCH + CENTRE, 6, 3, trans)

    # near tracks
    first, inner, outer = min(near) * PITCH, port * PITCH, far * PITCH
    rect(cell, "TopMetal1", first + STRIP_TM2[0], VG_NEAR[0], VG_PORT[1], VG_NEAR[1], trans)
    rect(cell, "Metal3", first + STRIP_M4[0], PL_NEAR[0], inner + STRIP_M4[1], PL_NEAR[1], trans)
    # cross tracks
    rect(cell, "TopMetal1", VG_PORT[0], vg_cross[0], outer + STRIP_TM2[1], vg_cross[1], trans)
    rect(cell, "Metal3", inner + STRIP_M4[0], pl_cross[0], outer + STRIP_M4[1], pl_cross[1], trans)
    # virtual ground port
    rect(cell, "TopMetal2", VG_PORT[0], BOTTOM, VG_PORT[1], VG_NEAR[1], trans)
    for level in (VG_NEAR, vg_cross):
        via(cell, "TopVia2", middle(VG_PORT), middle(level), 2, 1, trans)

    # feedback unit, straight down its column
    fb_column, fb_row = next((c, r) for c, r, f in units if f)
    x1, x2 = fb_column * PITCH + STRIP_FB[0], fb_column * PITCH + STRIP_FB[1]
    rect(cell, "Metal4", x1, BOTTOM, x2, fb_row * PITCH + CENTRE + 1.0, trans)
    via(cell, "Via4", (x1 + x2) / 2, fb_row * PITCH + CENTRE, 4, 3, trans)

    side = "n" if cross else "p"
    ports = [("TopMetal2", VG_PORT, "vg"), ("Metal4", (inner + STRIP_M4[0], inner + STRIP_M4[1]), "pl"),
             ("Metal4", (x1, x2), "fb")]
    for layer, (left, right), stem in ports:
        box = trans * db.DBox(left, BOTTOM, right, BOTTOM + 1.0)
        pin(cell, layer, box.left, box.bottom, box.right, box.top, stem + side)


def cap_array(layout):
    cell = layout.create_cell("cap_array")
    unit = device(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    stack = device(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1,
                   vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)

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

    # Both sides leave below the array; the n side is the p side mirrored about the axis.
    array_side(cell, db.DCplxTrans(), 0)
    array_side(cell, db.DCplxTrans(1, 180, True, WIDTH, 0), 1)
    return cell


# ---------------------------------------------------------------- cmfb

# Six columns on a pitch equal to the rhigh contact spacing, so each degeneration resistor
# lands on the sources of its own pair. Sense devices read nm1 nm2 nm4 nm3 between dummies:
# each pair is one column apart, in opposite directions, and a linear gradient cancels in the
# common mode that the loop senses. Each tail sits under its sense device.
CMFB_PITCH = 4.06
CMFB_COLUMNS = [None, ("o1p", "vdd"), ("vsg_ref", "vcmc"), ("vsg_ref", "vcmc"), ("o1n", "vdd"), None]
CMFB_RESISTORS = (1, 3)  # left columns of r1 and r2
CMFB_MARGIN = 2.0
CMFB_TAIL = (3.0, 5.0)  # tail width and length (um)
LONG_PITCH = 0.88  # finger pitch at l = 0.5 um
SENSE_STRIPS = (0.15, 1.03, 1.91)
SENSE_GATE_X = (0.34, 1.72)

# rows, in um from the bottom of the substrate tie
TAIL_Y = 1.8
TAIL_GATE_Y = TAIL_Y + 2.84
RESISTOR_Y = 8.4
JOIN_Y = 9.6
GATE_TRACKS = {"vsg_ref": 10.5, "o1p": 11.7, "o1n": 11.7}  # Metal3
SENSE_Y = 12.9
VDD_TRACK = SENSE_Y + 5.6  # Metal2
VCMC_TRACK = SENSE_Y + 6.4  # Metal2
DIODE_Y = VCMC_TRACK + 1.0
NTAP_TOP_Y = DIODE_Y + 1.8


def poly_contact(cell, x, y, via1=True):
    """Cont on poly at (x, y) with its Metal1 pad, and optionally a Via1 to Metal2."""
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.16, y - 0.18, x + 0.16, y + 0.18)
    if via1:
        rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tail_gate_x(x):
    """Gate contact of the tail under column x; the tail with its gate bar beside it is centred on x."""
    return x + (CMFB_TAIL[0] + 0.78) / 2 - 0.25


def cmfb_tail(cell, tail, x, dummy):
    """A long tail turned upright under column x: drain on top, source down to the tie."""
    contact = tail_gate_x(x)
    cell.insert(db.DCellInstArray(tail.cell_index(), db.DCplxTrans(1, 90, False, contact - 0.35, TAIL_Y)))
    rect(cell, "GatPoly", contact - 0.25, TAIL_GATE_Y - 0.22, contact + 0.25, TAIL_GATE_Y + 0.22)
    poly_contact(cell, contact, TAIL_GATE_Y, via1=not dummy)
    rect(cell, "Metal1", x - 0.3, 0.5, x + 0.3, TAIL_Y + 0.23)
    if dummy:
        rect(cell, "Metal1", x - 0.3, TAIL_Y, contact + 0.16, TAIL_Y + 5.68)


def cmfb_sense(cell, sense, x, gate, drain):
    """Sense device centred on column x, gate bar below it, sources joined below the gate tracks."""
    left = x - SENSE_STRIPS[1]
    place(cell, sense, left, SENSE_Y)
    rect(cell, "GatPoly", left + SENSE_GATE_X[0], SENSE_Y - 0.62, left + SENSE_GATE_X[1], SENSE_Y - 0.18)
    poly_contact(cell, x, SENSE_Y - 0.4, via1=gate is not None)
    for strip in (SENSE_STRIPS[0], SENSE_STRIPS[2]):
        rect(cell, "Metal1", left + strip - 0.105, JOIN_Y, left + strip + 0.105, SENSE_Y + 0.2)
    rect(cell, "Metal1", left + SENSE_STRIPS[0] - 0.105, JOIN_Y, left + SENSE_STRIPS[2] + 0.105,
         JOIN_Y + 0.26)
    if gate is None:
        # dummy: drain, gate and sources all on the column's vss line
        rect(cell, "Metal1", x - 0.16, JOIN_Y, x + 0.16, SENSE_Y + 0.2)
        rect(cell, "Metal1", x - 0.13, TAIL_Y + 5.4, x + 0.13, JOIN_Y + 0.26)
        return

    # Gate down to its Metal3 track, sources down to tail and resistor. A vdd drain goes up
    # to its Metal2 track, a vcmc drain into the diode's drain bar on Metal1.
    level = GATE_TRACKS[gate]
    rect(cell, "Metal2", x - 0.145, level, x + 0.145, SENSE_Y - 0.255)
    via(cell, "Via2", x, level)
    if drain == "vdd":
        rect(cell, "Metal1", x - 0.105, SENSE_Y + 4.8, x + 0.105, VDD_TRACK)
        via(cell, "Via1", x, VDD_TRACK)
    else:
        rect(cell, "Metal1", x - 0.105, SENSE_Y + 4.8, x + 0.105, VCMC_TRACK + 0.13)
    rect(cell, "Metal1", x - 0.13, TAIL_Y + 5.4, x + 0.13, JOIN_Y + 0.26)


def cmfb(layout):
    cell = layout.create_cell("cmfb")
    tail = device(layout, "nmos", w=f"{CMFB_TAIL[0]:g}u", l=f"{CMFB_TAIL[1]:g}u")
    sense = device(layout, "nmos", w="10u", l="0.5u", ng="2")
    diode = device(layout, "pmos", w="5u", l="0.5u", ng="10")
    resistor = device(layout, "rhigh", w="0.5u", l="3.5u")
    columns = [CMFB_MARGIN + CMFB_PITCH * k for k in range(len(CMFB_COLUMNS))]
    left, right = 0.0, columns[-1] + CMFB_MARGIN

    for x, nets in zip(columns, CMFB_COLUMNS):
        cmfb_tail(cell, tail, x, nets is None)
        cmfb_sense(cell, sense, x, *(nets or (None, None)))

    # tails' gates
    rect(cell, "Metal2", left, TAIL_GATE_Y - 0.2, tail_gate_x(columns[-2]) + 0.2, TAIL_GATE_Y + 0.2)
    pin(cell, "Metal2", left, TAIL_GATE_Y - 0.2, left + 0.4, TAIL_GATE_Y + 0.2, "vbn")

    # degeneration, contacts on the source lines of the pair
    for column in CMFB_RESISTORS:
        turn = db.DCplxTrans(1, 270, False, columns[column] + 0.28, RESISTOR_Y + 0.5)
        cell.insert(db.DCellInstArray(resistor.cell_index(), turn))

    # Sense gates. o1p and o1n share a level, each stopping at its own gate, and vsg_ref runs the
    # whole width 1.2 um away so that both pass it over the same length.
    spans = {"o1p": (left, columns[1] + 0.145), "vsg_ref": (left, right), "o1n": (columns[4] - 0.145, right)}
    for name, (x1, x2) in spans.items():
        level = GATE_TRACKS[name]
        rect(cell, "Metal3", x1, level - 0.15, x2, level + 0.15)
        edge = right - 0.4 if name == "o1n" else left
        pin(cell, "Metal3", edge, level - 0.15, edge + 0.4, level + 0.15, name)

    # sense drains
    rect(cell, "Metal2", columns[1] - 0.145, VDD_TRACK - 0.15, columns[4] + 0.145, VDD_TRACK + 0.15)

    # Diode: sources up into the n-well tie, drains down over the gate bar, where they
    # contact it, and onto vcmc. Drains beside a sense drain take no via, which would sit
    # too close to that drain's line.
    origin = (columns[2] + columns[3]) / 2 - 4.55
    place(cell, diode, origin, DIODE_Y)
    rect(cell, "GatPoly", origin + 0.34, DIODE_Y - 0.62, origin + 8.76, DIODE_Y - 0.18)
    strips = [origin + 0.15 + LONG_PITCH * k for k in range(11)]
    for index, x in enumerate(strips):
        if index % 2:
            rect(cell, "Metal1", x - 0.105, VCMC_TRACK - 0.13, x + 0.105, DIODE_Y + 0.2)
            rect(cell, "Cont", x - 0.08, DIODE_Y - 0.48, x + 0.08, DIODE_Y - 0.32)
            if min(abs(x - columns[2]), abs(x - columns[3])) > 0.6:
                via(cell, "Via1", x, VCMC_TRACK)
        else:
            rect(cell, "Metal1", x - 0.105, DIODE_Y + 0.3, x + 0.105, NTAP_TOP_Y + 0.5)
    rect(cell, "Metal1", strips[1] - 0.105, VCMC_TRACK - 0.13, strips[-2] + 0.105, VCMC_TRACK + 0.13)
    rect(cell, "Metal2", strips[1] - 0.145, VCMC_TRACK - 0.15, right, VCMC_TRACK + 0.15)
    pin(cell, "Metal2", right - 0.4, VCMC_TRACK - 0.15, right, VCMC_TRACK + 0.15, "vcmc")

    # supply ties
    place(cell, device(layout, "ptap1", w=f"{right - left:g}u", l="1u"), left, 0.0)
    place(cell, device(layout, "ntap1", w=f"{right - left:g}u", l="1u"), left, NTAP_TOP_Y)
    rect(cell, "NWell", left, DIODE_Y - 0.5, right, NTAP_TOP_Y + 1.24)
    for x in (columns[1], columns[4]):
        rect(cell, "Metal3", x - 0.145, VDD_TRACK - 0.145, x + 0.145, NTAP_TOP_Y + 0.645)
        via(cell, "Via2", x, VDD_TRACK)
        via(cell, "Via2", x, NTAP_TOP_Y + 0.5)
        via(cell, "Via1", x, NTAP_TOP_Y + 0.5)
        rect(cell, "Metal2", x - 0.145, NTAP_TOP_Y + 0.2, x + 0.145, NTAP_TOP_Y + 0.8)
    pin(cell, "Metal1", left + 0.2, 0.1, left + 1.2, 0.9, "vss")
    pin(cell, "Metal1", left + 0.2, NTAP_TOP_Y + 0.1, left + 1.2, NTAP_TOP_Y + 0.9, "vdd")
    return cell


BLOCKS = {"chopper_in": chopper_in, "cap_array": cap_array, "chopper_fb": chopper_fb, "cmfb": cmfb, "ota": ota}

# block and magnification in the picture of the core, left to right
PICTURE = [("cap_array", 1), ("ota", 1), ("chopper_in", 3), ("chopper_fb", 3), ("cmfb", 2)]
PICTURE_GAP = 10.0


def picture(path):
    """Renders the drawn blocks side by side with the kit's layer colours."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    placed = []
    for name, magnification in PICTURE:
        drawn = db.Layout()
        drawn.read(str(OUTPUT / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(drawn.cell(name))
        box = cell.dbbox()
        trans = db.DCplxTrans(magnification, 0, False, x - magnification * box.left, -magnification * box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed.append(trans * box)
        x += magnification * box.width() + PICTURE_GAP
    for index, box in enumerate(placed):
        if any(box.overlaps(other) for other in placed[index + 1:]):
            raise SystemExit(f"{PICTURE[index][0]} overlaps another block in the picture")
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
