#!/usr/bin/env python3
"""Types out circuits/core_wires.spice: the wires between the drawn blocks of the core.

Each wire is one pi section, R between two halves of C, from the floorplan and routes below
and the pins as drawn in build/layout. Sheet and via resistance come from the kit's typical
interconnect file, and area and fringe capacitance to the substrate from the nominal variant
of its Magic extraction rules. Coupling between wires is left out, and every corner takes the
same values.

Needs the klayout module (the kit's Python) and the drawn blocks (make layout).
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from primitives import LAYERS, PIN, KIT_PYTHON, db  # noqa: E402

KIT = KIT_PYTHON.parents[2]
ITF = KIT / "libs.tech/parasitics/itf/sg13g2_typ.itf"
MAGIC = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_NAMES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
               "Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7"}
OUTPUT = ROOT / "circuits/core_wires.spice"

# Block origins in um; the array's origin is the core's. A mirrored block is flipped about its
# own y axis before it is moved. The OTA sits under the array's port edge with its virtual
# ground pins on the array's axis; the CMFB sits under the OTA on the OTA's o1 axis, turned so
# that its o1p pin faces the OTA's o1p; the choppers sit under the CMFB on the array's axis.
FLOORPLAN = {
    "cap_array": (0.0, 0.0, False),
    "ota": (88.78, -120.47, False),
    "cmfb": (100.93, -148.64, True),
    "chopper_fb": (74.98, -163.87, False),
    "chopper_in": (72.94, -188.67, False),
}
ARRAY_AXIS = 80.5
O1_AXIS = 88.78

# Routes of the p nets; each n net is its p net mirrored about the pair's axis. A step is a leg
# on a metal (layer, width, the point it ends on, or None for the far pin) or a via (cut, number
# of cuts). A leg is the Manhattan distance from where the last one ended, the first from the
# nearest point of the first pin. The plate and feedback wires leave the array's port edge on two
# tracks of the channel above the OTA (y -31.5 and -35.5), run down outside the OTA and CMFB
# (x 12.5 and 16.5) and turn in at their chopper's pins. The o1 wires climb from the OTA's Metal4
# risers, with cuts along them, drop over the OTA on Metal5 to the channel above the CMFB
# (y -122.8) and run down its sides.
ROUTES = {
    "vg": ("cap_array", "ota", ARRAY_AXIS, [
        ("TopMetal2", 4.0, (77.0, -37.5)),
        ("TopVia2", 2), ("TopVia1", 4), ("Via4", 4), ("Via3", 4),
        ("Metal3", 0.5, None)]),
    "pl": ("cap_array", "chopper_in", ARRAY_AXIS, [
        ("Metal4", 2.0, (65.7, -31.5)), ("Via3", 4),
        ("Metal3", 2.0, (12.5, -31.5)), ("Via3", 4),
        ("Metal4", 2.0, (12.5, -182.98)), ("Via3", 4), ("Via2", 4),
        ("Metal2", 2.0, None)]),
    "fb": ("cap_array", "chopper_fb", ARRAY_AXIS, [
        ("Metal4", 2.0, (70.3, -35.5)), ("Via3", 4),
        ("Metal3", 2.0, (16.5, -35.5)), ("Via3", 4),
        ("Metal4", 2.0, (16.5, -161.18)), ("Via3", 4), ("Via2", 4),
        ("Metal2", 2.0, None)]),
    "o1": ("ota", "cmfb", O1_AXIS, [
        ("Via4", 4),
        ("Metal5", 1.0, (89.98, -122.8)),
        ("Metal5", 1.0, (102.67, -122.8)),
        ("Metal5", 1.0, (102.67, -136.94)), ("Via4", 4), ("Via3", 4),
        ("Metal3", 0.5, None)]),
}
# pairs whose wires may differ, by how much (um) and why
UNEQUAL = {"vg": (0.62, "the OTA's vgp pin sits 0.62 um further into the OTA than its vgn pin")}


def kit_values():
    """{layer: (ohm/sq, aF/um2, aF/um)} and {cut: ohm}, read from the kit's files."""
    itf = ITF.read_text()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", itf)}
    cuts = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", itf)}
    magic = MAGIC.read_text()
    nominal = magic[magic.index("variants ()\n# Nominal capacitances"):]
    metals = {}
    for layer, name in MAGIC_NAMES.items():
        area = re.search(rf"defaultareacap\s+all\w+\s+{name}\s+([\d.]+)", nominal)
        fringe = re.search(rf"defaultperimeter\s+all\w+\s+{name}\s+([\d.]+)", nominal)
        metals[layer] = (sheet[layer], float(area[1]), float(fringe[1]))
    return metals, cuts


def placement(block):
    x, y, mirrored = FLOORPLAN[block]
    return db.DCplxTrans(1, 180, True, x, y) if mirrored else db.DCplxTrans(x, y)


def drawn(block):
    """The block's extent and {pin: box}, in the floorplan."""
    layout = db.Layout()
    layout.read(str(ROOT / "build/layout" / f"{block}.gds"))
    top = layout.cell(block)
    place = placement(block)
    pins = {}
    for layer in LAYERS.values():
        index = layout.find_layer(layer, PIN)
        if index is None:
            continue
        shapes = list(top.shapes(index).each())
        for text in (shape for shape in shapes if shape.is_text()):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            box = next(shape.dbox for shape in shapes if shape.is_box() and shape.dbox.contains(point))
            pins[text.text_string] = place * box
    return place * top.dbbox(), pins


def nearest(box, point):
    return db.DPoint(min(max(point.x, box.left), box.right), min(max(point.y, box.bottom), box.top))


def route(steps, start, end, axis, mirrored):
    """[(layer, width, length)] and [(cut, count)] of one net."""
    legs, vias = [], []
    here = None
    for step in steps:
        if len(step) == 2:
            vias.append(step)
            continue
        layer, width, point = step
        if point is not None:
            point = db.DPoint(2 * axis - point[0] if mirrored else point[0], point[1])
        if here is None:
            here = nearest(start, end.center() if point is None else point)
        target = nearest(end, here) if point is None else point
        legs.append((layer, width, abs(target.x - here.x) + abs(target.y - here.y)))
        here = target
    return legs, vias


def estimate(legs, vias, metals, cuts):
    resistance = sum(metals[layer][0] * length / width for layer, width, length in legs)
    resistance += sum(cuts[cut] / count for cut, count in vias)
    farads = sum((metals[layer][1] * width + 2 * metals[layer][2]) * length for layer, width, length in legs) * 1e-18
    return resistance, farads


def lines():
    metals, cuts = kit_values()
    blocks = {block: drawn(block) for block in FLOORPLAN}
    names = list(blocks)
    clashes = [(a, b) for i, a in enumerate(names) for b in names[i + 1:] if blocks[a][0].overlaps(blocks[b][0])]
    if clashes:
        raise SystemExit(f"blocks overlap in the floorplan: {clashes}")

    text = ["* Wires between the drawn blocks of the core. Generated by circuits/gen_core_wires.py, do not edit.",
            "* One pi section a net, from the floorplan and routes of the generator and the drawn pins.",
            "*",
            "* floorplan, origins in um (M: flipped about the block's y axis), and extent",
            *[f"*   {block:11s} {x:8.2f} {y:8.2f} {'M' if mirrored else ' '}   "
              f"x {box.left:7.2f} to {box.right:7.2f}, y {box.bottom:8.2f} to {box.top:7.2f}"
              for (block, (x, y, mirrored)), (box, _) in zip(FLOORPLAN.items(), blocks.values())],
            "*",
            f"* sheet resistance: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/{ITF.name} (RPSQ, RPV)",
            f"* capacitance to substrate: $PDK_ROOT/ihp-sg13g2/libs.tech/magic/{MAGIC.name},",
            "* nominal variant (defaultareacap, defaultperimeter for each edge)",
            *[f"*   {layer:9s} {ohm:6.3f} ohm/sq  {area:6.3f} aF/um2  {fringe:6.3f} aF/um"
              for layer, (ohm, area, fringe) in metals.items() if layer != "Metal1"],
            "*   vias, ohm a cut: " + ", ".join(f"{cut} {cuts[cut]:g}" for cut in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2")),
            "*",
            "* Each pair takes one route, mirrored, and so has equal lengths on equal layers, except:",
            *[f"*   {pair}: up to {um:g} um, as {reason}" for pair, (um, reason) in UNEQUAL.items()],
            ""]
    for pair, (first, last, axis, steps) in ROUTES.items():
        lengths = {}
        for side in "pn":
            net = pair + side
            mirrored = side == "n"
            legs, vias = route(steps, blocks[first][1][net], blocks[last][1][net], axis, mirrored)
            resistance, farads = estimate(legs, vias, metals, cuts)
            lengths[side] = [length for _, _, length in legs]
            where = ", ".join(f"{length:.2f} um {layer} {width:g} um wide" for layer, width, length in legs)
            text += [f".subckt wire_{net} vss a b",
                     f"* {first} to {last}: {sum(lengths[side]):.2f} um; {where}",
                     "* " + ", ".join(f"{cut} x{count}" for cut, count in vias),
                     f"r1 a b {resistance:.3f}",
                     f"c1 a vss {farads / 2 * 1e15:.3f}f",
                     f"c2 b vss {farads / 2 * 1e15:.3f}f",
                     f".ends wire_{net}", ""]
        difference = sum(abs(p - n) for p, n in zip(lengths["p"], lengths["n"]))
        if difference > UNEQUAL.get(pair, (0,))[0] + 0.01:
            raise SystemExit(f"{pair}p and {pair}n differ by {difference:.2f} um")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed file differs")
    arguments = parser.parse_args()
    text = "\n".join(lines())
    if arguments.check:
        if OUTPUT.read_text() != text:
            raise SystemExit(f"{OUTPUT.relative_to(ROOT)} is not what the generator writes now")
        return
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
