"""Draws G1 (`ota`) with IHP's PCells, in rows of shared diffusion with tracks and risers from tables."""
import re
from pathlib import Path

from primitives import db, device, pin, place, rect, shift, track, via

SCHEMATIC = Path(__file__).resolve().parents[1] / "circuits/ota.spice"

# fingers, finger width and length (um) as in the schematic; a stem covers both devices of a pair
SIZES = {
    "pib": (10, 4.0, 2.0),
    "ptail": (48, 4.0, 2.0),
    "pbn": (3, 4.0, 2.0),
    "pcn": (2, 4.0, 2.0),
    "pdac": (1, 4.0, 2.0),
    "psf": (5, 4.0, 2.0),
    "psc": (4, 0.5, 0.5),
    "pin": (12, 10.0, 0.5),
    "nsk": (10, 2.95, 5.0),
    "ncs": (4, 8.0, 3.0),
    "pcs": (4, 5.0, 0.5),
    "nbn": (2, 3.0, 5.0),
    "ncn": (1, 1.2, 6.0),
    "ncp": (1, 3.0, 5.0),
    "pcp": (1, 1.1, 2.0),
    "poff": (1, 0.5, 0.13),
    "noff": (1, 0.5, 0.13),
    "nrst": (1, 1.0, 0.13),
    "prst": (1, 1.0, 0.13),
}
UPPER_TAIL = 28  # tail fingers in the upper mirror row; the lower row takes the rest

# Metal3 levels of each row, nearest to the devices first: gate side, strip side. Nets on one level
# share it in pieces. "sl<" takes only the stubs of sl left of the axis and "sl>" those right of it,
# so that sl and sr change sides from one level to the next and see mirrored wiring. An empty level
# between fl and fr keeps their coupling at about a third of what adjacent tracks gave.
TRACKS = {
    "sink_a": (["vbn"], ["fl", "", "fr"]),
    "sink_b": (["vbn"], ["fr", "", "fl"]),
    "nmos_small": (["vcn", "vbn o1r bias_enb"], ["o1n o1p", "fl fr", "vbn", "vcp vbm vcn"]),
    "pmos_small": (["vcp", "vcmc", "o1rb bias_en"], ["o1n o1p", "sl< sr>", "sr< sl>", "vcp ib vcmc"]),
    "mirror_lower": (["ib"], ["sl< sr>", "sr< sl>", "tail", "vbn vcn", "ibdac"]),
    "mirror_upper": (["ib"], ["tail", "ib"]),
    "pair": (["vgp", "vgn"], ["fl", "", "fr"]),
}

# Metal4 risers: x in um from the axis, or a segment's edge and an offset ("edge" is the block's). Paired
# nets stand at mirrored x. A riser lands on every piece of its net with a stub on its side of the axis.
RISERS = {
    "fl": [-4.4], "fr": [4.4],
    "o1n": [-1.2], "o1p": [1.2],
    "sl": [-2.0, 3.6], "sr": [2.0, -3.6],
    "tail": [-2.8, 2.8],
    "vbn": [("nbn", "right", 0.75)],
    "vcp": [("ncp", "right", 0.75)],
    "vcn": [("ncn", "left", -0.75)],
    "ib": [("poff", "left", -0.6)],
    "vcmc": [("poff", "right", 1.4)],
    "vdd": [("edge", "left", 1.0), ("edge", "right", -1.0)],
    "vss": [("edge", "left", 1.0), ("edge", "right", -1.0)],
}

# The two risers of sl (and of sr) are joined on Metal5 over the vdd tap above pmos_small, across the
# other net's risers: y offset from the tap's centre.
BRIDGES = {"sl": 0.45, "sr": -0.45}

P, N = "pmos", "nmos"
SEGMENT_GAP = 1.5
ISLAND_GAP = 0.7  # beside a dummy in its own diffusion, for pSD.b
WELL_GAP = 3.0  # between the vdd well's tap and the input pair's well tap
TRACK_PITCH, TRACK_HALF = 0.62, 0.15
GATE_Y = -0.40  # gate contact row below the active area
STRAP_Y = 0.25  # Via1 above the active area
RISER_PITCH, RISER_HALF = 0.8, 0.15
SWAP = {"fl": "fr", "fr": "fl", "sl": "sr", "sr": "sl", "o1n": "o1p", "o1p": "o1n"}
PORTS = ["vgp", "vgn", "o1p", "o1n", "ib", "fl", "fr", "vcmc", "o1r", "o1rb", "bias_en", "bias_enb",
         "vbn", "ibdac"]


def check_sizes():
    """Fails when SIZES and the schematic disagree, so that a resize cannot draw the old devices."""
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or not fields[5].startswith("sg13_"):
            continue
        values = dict(item.split("=") for item in fields[6:])
        fingers = int(values.get("ng", "1"))
        width, length = float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))
        stem = re.sub(r"\d$", "", fields[0][1:])
        drawn = SIZES[stem]
        if drawn[0] != fingers or abs(drawn[1] * fingers - width) > 1e-6 or abs(drawn[2] - length) > 1e-6:
            raise SystemExit(f"draw_ota.py: SIZES[{stem!r}] = {drawn} against {fields[0]} "
                             f"w={width:g}u l={length:g}u ng={fingers} in {SCHEMATIC.name}")


# ---------------------------------------------------------------- segments

class Segment:
    """One PCell with a net on every strip and every gate; a finger on one net throughout is a dummy."""

    def __init__(self, name, kind, stem, strips, gates, island=False, top=False):
        assert len(strips) == len(gates) + 1, name
        self.name, self.kind, self.strips, self.gates, self.island = name, kind, strips, gates, island
        _, self.width, self.length = SIZES[stem]
        self.pitch = self.length + 0.38
        self.size = len(gates) * self.pitch + 0.3
        self.left = 0.0
        self.top = top  # strips level with those of the row's widest device, gates lower
        self.bottom = 0.0

    def strip_x(self, k):
        return self.left + 0.15 + k * self.pitch

    def finger_edges(self, i):
        x = self.left + 0.34 + i * self.pitch
        return x, x + self.length

    def dummy(self, i):
        return self.strips[i] == self.strips[i + 1] == self.gates[i]

    def cell(self, layout):
        return device(layout, self.kind, w=f"{self.width * len(self.gates):.3f}u", l=f"{self.length:g}u",
                      ng=str(len(self.gates)))


def strips_of(drains, source):
    """Strips under fingers given by their drains: neighbours share a strip, sources alternate with drains."""
    shared = len(drains) > 1 and drains[0] == drains[1] != source
    strips = []
    for k in range(len(drains) + 1):
        if (k % 2 == 1) == shared:
            sides = {drains[i] for i in (k - 1, k) if 0 <= i < len(drains)}
            assert len(sides) == 1, f"fingers {k - 1} and {k} of {drains} share a drain strip"
            strips.append(sides.pop())
        else:
            strips.append(source)
    return strips


def segment(name, kind, stem, fingers, source):
    """A segment from (drain, gate) fingers; a dummy is (source, source)."""
    drains = [drain for drain, _ in fingers]
    return Segment(name, kind, stem, strips_of(drains, source), [gate for _, gate in fingers])


def guarded(name, kind, stem, fingers, source):
    """Segments of one matched group with a dummy at each end.

    A dummy shares the diffusion where the end strip is the source. Where it is a drain, the dummy
    stands in its own diffusion beside it, to keep its gate and junction off that drain.
    """
    ends = strips_of([drain for drain, _ in fingers], source)[::len(fingers)]
    shared = [[(source, source)] if end == source else [] for end in ends]
    islands = [[] if end == source else [Segment(name + "_dummy", kind, stem, [source] * 2, [source], island=True)]
               for end in ends]
    return islands[0] + [segment(name, kind, stem, shared[0] + fingers + shared[1], source)] + islands[1]


def interleaved(stem, letters_to_fingers, rows=1):
    """Finger letters of a matched pair (A, B), each row the mirror of the one before.

    An even count a row goes in two-finger units around shared drains, ABBA..., with sources at
    both ends. An odd count goes finger by finger, A BB AA ... B, with a drain at each end.
    """
    count = SIZES[stem][0]
    assert count % rows == 0, f"{stem}: {count} fingers do not split over {rows} rows"
    each = count // rows
    if each % 2:
        letters = ("ABBA" * each)[:2 * each]
    else:
        letters = "".join(2 * letter for letter in ("ABBA" * each)[:each])
    rows_letters = [letters if row % 2 == 0 else letters[::-1] for row in range(rows)]
    return [[letters_to_fingers[letter] for letter in row] for row in rows_letters]


def split(stem, letters_to_fingers):
    """Two segments of a matched pair either side of the axis, the right one the left's mirror with A and B
    swapped, so that the pair's nets see mirrored wiring. ABBA | BAAB also keeps a common centroid."""
    count = SIZES[stem][0]
    letters = ("ABBA" * count)[:count]
    mirror = letters[::-1].translate(str.maketrans("AB", "BA"))
    return [[letters_to_fingers[letter] for letter in half] for half in (letters, mirror)]


def stack(top, middle, bottom, gate, count):
    """Two devices in series, top to middle and middle to bottom, with `count` fingers each."""
    return [(bottom, middle, top, middle)[k % 4] for k in range(2 * count + 1)], [gate] * (2 * count)


def alternating(first, second, gate, count):
    return [(first, second)[k % 2] for k in range(count + 1)], [gate] * count


def mirrored(strips):
    return [SWAP.get(net, net) for net in reversed(strips)]


# ---------------------------------------------------------------- rows

class Tap:
    height = 1.4

    def __init__(self, kind, net, span=None):
        self.kind, self.net, self.span = kind, net, span
        self.bottom = 0.0

    @property
    def centre(self):
        return self.bottom + 0.7


class Row:
    """Segments left to right with the one named `centre` on x = 0; `up` puts the strips above the gates."""

    def __init__(self, name, segments, supply, up, centre):
        self.name, self.segments, self.supply, self.up = name, segments, supply, up
        gate, strip = TRACKS[name]
        self.levels = {"gate": [level.split() for level in gate], "strip": [level.split() for level in strip]}
        self.active = max(s.width for s in segments)
        for item in segments:
            item.bottom = self.active - item.width if item.top else 0.0
        x = 0.0
        for index, item in enumerate(segments):
            if index:
                x += ISLAND_GAP if item.island or segments[index - 1].island else SEGMENT_GAP
            item.left = x
            x += item.size
        middle = next(s for s in segments if s.name == centre)
        offset = middle.left + middle.size / 2
        for item in segments:
            item.left -= offset
        self.low = self.track_y("gate", len(self.levels["gate"]) - 1) - 0.5
        self.high = self.track_y("strip", len(self.levels["strip"]) - 1) + 0.5
        self.height = self.high - self.low
        self.base = 0.0

    def track_y(self, side, level):
        if side == "gate":
            return -1.25 - level * TRACK_PITCH
        return self.active + 0.95 + level * TRACK_PITCH

    def level_of(self, side, net, x):
        wanted = {net, net + ("<" if x < 0 else ">")}
        found = [index for index, nets in enumerate(self.levels[side]) if wanted & set(nets)]
        assert len(found) == 1, f"{self.name}: {net} at x = {x:g} on {side} levels {found}"
        return found[0]

    def place(self, bottom):
        self.base = bottom - self.low if self.up else bottom + self.high

    @property
    def trans(self):
        return db.DCplxTrans(1, 0, not self.up, 0, self.base)

    def global_y(self, y):
        return self.base + y if self.up else self.base - y


def pair_row():
    fingers = {"A": ("fl", "vgp"), "B": ("fr", "vgn")}
    return Row("pair", guarded("pin", P, "pin", interleaved("pin", fingers)[0], "tail"), "tail", False, "pin")


def sink_rows():
    fingers = {"A": ("fl", "vbn"), "B": ("fr", "vbn")}
    lower, upper = interleaved("nsk", fingers, rows=2)
    return (Row("sink_a", guarded("nsk", N, "nsk", lower, "vss"), "vss", False, "nsk"),
            Row("sink_b", guarded("nsk", N, "nsk", upper, "vss"), "vss", True, "nsk"))


def mirror_rows():
    """The ib mirror in two rows: the reference amid the upper row's tail, the fixed sources amid the lower's."""
    source, gate = "vdd", "ib"
    dummy = [(source, source)]

    def units(drain, count):
        return [(drain, gate)] * count

    upper_side = units("tail", UPPER_TAIL // 2)
    upper = segment("mirror", P, "ptail", dummy + upper_side + units("ib", SIZES["pib"][0]) + upper_side + dummy,
                    source)

    # Odd bias fingers take the inner ends, beside the fixed sources' dummies.
    lower_tail = (SIZES["ptail"][0] - UPPER_TAIL) // 2
    left = dummy + units("tail", lower_tail) + units("vbn", SIZES["pbn"][0])
    right = units("ibdac", SIZES["pdac"][0]) + units("vcn", SIZES["pcn"][0]) + units("tail", lower_tail) + dummy
    fixed = guarded("psf", P, "psf", interleaved("psf", {"A": ("sl", gate), "B": ("sr", gate)})[0], source)
    lower = [segment("mirror_left", P, "ptail", left, source), *fixed,
             segment("mirror_right", P, "ptail", right, source)]
    return Row("mirror_lower", lower, "vdd", False, "psf"), Row("mirror_upper", [upper], "vdd", True, "mirror")


def small_rows():
    """Cascodes, replicas, standby and reset, mirrored about the reset devices at x = 0."""
    count = {stem: SIZES[stem][0] for stem in SIZES}
    assert count["poff"] == count["noff"] == 1, "the standby switches are drawn as single fingers"
    ncs = alternating("fl", "o1n", "vcn", count["ncs"])
    pcs = alternating("sl", "o1n", "vcp", count["pcs"])
    sources = split("psc", {"A": ("sl", "vcmc"), "B": ("sr", "vcmc")})
    # The reset devices sit at their rows' strip edge, so that their o1n and o1p straps, side by
    # side 0.51 um apart, stay short.
    nmos = [
        Segment("nbn", N, "nbn", *stack("vbn", "vbm", "vss", "vbn", count["nbn"])),
        Segment("ncp", N, "ncp", *alternating("vss", "vcp", "vbn", count["ncp"])),
        Segment("ncs1", N, "ncs", *ncs),
        Segment("nrst", N, "nrst", *alternating("o1n", "o1p", "o1r", count["nrst"]), top=True),
        Segment("ncs2", N, "ncs", mirrored(ncs[0]), ncs[1]),
        Segment("ncn", N, "ncn", *stack("vcn", "vcm1", "vss", "vcn", count["ncn"])),
        Segment("noff", N, "noff", ["vbn", "vss", "vcn"], ["bias_enb"] * 2),
    ]
    pmos = [
        Segment("pcp", P, "pcp", *alternating("vdd", "vcp", "vcp", count["pcp"])),
        *guarded("psc_left", P, "psc", sources[0], "vdd"),
        Segment("pcs1", P, "pcs", *pcs),
        Segment("prst", P, "prst", *alternating("o1n", "o1p", "o1rb", count["prst"]), top=True),
        Segment("pcs2", P, "pcs", mirrored(pcs[0]), pcs[1]),
        *guarded("psc_right", P, "psc", sources[1], "vdd"),
        Segment("poff", P, "poff", ["ib", "vdd", "vcmc"], ["bias_en"] * 2),
    ]
    return Row("nmos_small", nmos, "vss", False, "nrst"), Row("pmos_small", pmos, "vdd", True, "prst")


def floor_plan():
    """Rows and taps from the bottom up."""
    sink_a, sink_b = sink_rows()
    nmos_small, pmos_small = small_rows()
    mirror_lower, mirror_upper = mirror_rows()
    pair = pair_row()
    pair_span = (min(s.left for s in pair.segments) - 1.0, max(s.left + s.size for s in pair.segments) + 1.0)
    return [Tap("ptap1", "vss"), sink_a, sink_b, Tap("ptap1", "vss"), nmos_small, pmos_small,
            Tap("ntap1", "vdd"), mirror_lower, mirror_upper, Tap("ntap1", "vdd"), Tap("ntap1", "tail", pair_span),
            pair]


# ---------------------------------------------------------------- drawing

class Block:
    def __init__(self, layout):
        check_sizes()
        self.layout = layout
        self.cell = layout.create_cell("ota")
        self.items = floor_plan()
        self.rows = [item for item in self.items if isinstance(item, Row)]
        self.left = min(s.left for r in self.rows for s in r.segments) - 2.0
        self.right = max(s.left + s.size for r in self.rows for s in r.segments) + 2.0
        cursor = 0.0
        for index, item in enumerate(self.items):
            if isinstance(item, Tap) and index and isinstance(self.items[index - 1], Tap):
                cursor += WELL_GAP
            if isinstance(item, Tap):
                item.bottom = cursor
                item.span = item.span or (self.left, self.right)
            else:
                item.place(cursor)
            cursor += item.height
        self.pieces = {}  # (row, side, level, net) -> x of its stubs
        self.taps = {}  # net -> taps
        self.risers = {net: [self.riser_x(place) for place in places] for net, places in RISERS.items()}
        self.internal = self.internal_nets()

    def riser_x(self, where):
        if not isinstance(where, tuple):
            return where
        name, side, offset = where
        if name == "edge":
            return (self.left if side == "left" else self.right) + offset
        found = next(s for r in self.rows for s in r.segments if s.name == name)
        return (found.left if side == "left" else found.left + found.size) + offset

    def internal_nets(self):
        """Nets on a single strip of the whole block and no port, which the diffusion alone connects."""
        counts = {}
        for row in self.rows:
            for s in row.segments:
                for net in s.strips + s.gates:
                    counts[net] = counts.get(net, 0) + 1
        return {net for net, count in counts.items() if count == 1 and net not in PORTS}

    def neighbour_tap(self, row):
        index = self.items.index(row) + (1 if row.up else -1)
        tap = self.items[index]
        assert isinstance(tap, Tap) and tap.net == row.supply, row.name
        return tap

    def draw(self):
        for item in self.items:
            if isinstance(item, Tap):
                self.tap(item)
                self.taps.setdefault(item.net, []).append(item)
            else:
                self.row(item)
        self.tracks()
        for net, xs in self.risers.items():
            for x in xs:
                low, high = self.span(net, x)
                rect(self.cell, "Metal4", x - RISER_HALF, low - 0.25, x + RISER_HALF, high + 0.25)
                for tap in self.taps.get(net, []):
                    for cut in ("Via1", "Via2", "Via3"):
                        via(self.cell, cut, x, tap.centre)
                    for metal in ("Metal2", "Metal3"):
                        rect(self.cell, metal, x - 0.145, tap.centre - 0.3, x + 0.145, tap.centre + 0.3)
        self.check_risers()
        self.bridges()
        self.wells()
        self.pins()
        return self.cell

    def tap(self, tap):
        left, right = tap.span
        place(self.cell, device(self.layout, tap.kind, w=f"{right - left:.3f}u", l="1u"), left, tap.bottom + 0.2)

    def row(self, row):
        trans = row.trans
        tap_local = abs(self.neighbour_tap(row).centre - row.base)
        for s in row.segments:
            place_at = trans * shift(s.left, s.bottom)
            self.cell.insert(db.DCellInstArray(s.cell(self.layout).cell_index(), place_at))
            self.gates(row, s, trans)
            edge = s.bottom + s.width
            for k, net in enumerate(s.strips):
                x = s.strip_x(k)
                if net == row.supply:
                    rect(self.cell, "Metal1", x - 0.105, edge - 0.1, x + 0.105, tap_local, trans)
                    continue
                # The strap also gives a narrow device's inner strip its Metal1 area (M1.d).
                rect(self.cell, "Metal1", x - 0.105, edge - 0.1, x + 0.105, edge + STRAP_Y, trans)
                if net in self.internal:
                    continue
                level = row.level_of("strip", net, x)
                y = row.track_y("strip", level)
                via(self.cell, "Via1", x, edge + STRAP_Y, trans=trans)
                rect(self.cell, "Metal2", x - 0.1, edge + STRAP_Y, x + 0.1, y, trans)
                via(self.cell, "Via2", x, y, trans=trans)
                self.pieces.setdefault((row, "strip", level, net), []).append(x)

    def gates(self, row, s, trans):
        fingers = len(s.gates)
        index = 0
        while index < fingers:
            if s.dummy(index):
                self.dummy_gate(s, index, trans * shift(0, s.bottom))
                index += 1
                continue
            last = index
            while last + 1 < fingers and not s.dummy(last + 1) and s.gates[last + 1] == s.gates[index]:
                last += 1
            left, right = s.finger_edges(index)[0], s.finger_edges(last)[1]
            if last - index < 4:
                contacts = [(left + right) / 2]
            else:
                contacts = [sum(s.finger_edges(i)) / 2 for i in range(index + 1, last, 6)]
            device_trans = trans * shift(0, s.bottom)
            rect(self.cell, "GatPoly", left, GATE_Y - 0.22, right, -0.18, device_trans)
            net = s.gates[index]
            for x in contacts:
                level = row.level_of("gate", net, x)
                y = row.track_y("gate", level)
                rect(self.cell, "GatPoly", x - 0.15, GATE_Y - 0.22, x + 0.15, -0.18, device_trans)
                rect(self.cell, "Cont", x - 0.08, GATE_Y - 0.08, x + 0.08, GATE_Y + 0.08, device_trans)
                via(self.cell, "Via1", x, GATE_Y, trans=device_trans)
                rect(self.cell, "Metal1", x - 0.145, GATE_Y - 0.19, x + 0.145, GATE_Y + 0.19, device_trans)
                rect(self.cell, "Metal2", x - 0.1, y, x + 0.1, s.bottom + GATE_Y, trans)
                via(self.cell, "Via2", x, y, trans=trans)
                self.pieces.setdefault((row, "gate", level, net), []).append(x)
            index = last + 1

    def dummy_gate(self, s, index, trans):
        """Ties a dummy's gate on Metal1 to its strip at the segment's end, away from the axis for an island."""
        left, right = s.finger_edges(index)
        centre = (left + right) / 2
        if s.island:
            outer = s.strip_x(1 if s.left > 0 else 0)
        else:
            outer = s.strip_x(0 if index == 0 else index + 1)
        rect(self.cell, "GatPoly", min(left, centre - 0.15), GATE_Y - 0.22, max(right, centre + 0.15), -0.18,
             trans)
        rect(self.cell, "Cont", centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08, trans)
        rect(self.cell, "Metal1", min(outer, centre) - 0.145, GATE_Y - 0.145, max(outer, centre) + 0.145,
             GATE_Y + 0.145, trans)
        rect(self.cell, "Metal1", outer - 0.105, GATE_Y, outer + 0.105, 0.1, trans)

    def landings(self, net, xs):
        """The net's risers on the side of the axis of any of the stubs at xs."""
        return [x for x in self.risers.get(net, []) if any(x * stub > 0 for stub in xs)]

    def tracks(self):
        """Metal3 pieces from their stubs to their risers; pieces on one level must not meet."""
        drawn = {}
        for (row, side, level, net), xs in self.pieces.items():
            risers = self.landings(net, xs)
            assert risers or net not in self.risers, f"{row.name}: {net} on {side} level {level} has no riser"
            left, right = min(xs + risers) - 0.145, max(xs + risers) + 0.145
            if right - left < 0.6:
                left = round((left + right) / 2 / 0.005) * 0.005 - 0.3
                right = left + 0.6
            y = row.track_y(side, level)
            track(self.cell, "Metal3", left, right, y, TRACK_HALF, row.trans)
            for x in risers:
                via(self.cell, "Via3", x, y, trans=row.trans)
            for other, (other_left, other_right) in drawn.get((row.name, side, level), []):
                assert right + 0.21 <= other_left or other_right + 0.21 <= left, \
                    f"{row.name}: {net} and {other} meet on {side} level {level}"
            drawn.setdefault((row.name, side, level), []).append((net, (left, right)))

    def span(self, net, x):
        ys = [row.global_y(row.track_y(side, level)) for (row, side, level, name), xs in self.pieces.items()
              if name == net and x in self.landings(net, xs)]
        ys += [tap.centre for tap in self.taps.get(net, [])]
        assert len(ys) > 1, f"riser of {net} at {x:g} lands on nothing"
        return min(ys), max(ys)

    def check_risers(self):
        placed = [(x, self.span(net, x), net) for net, xs in self.risers.items() for x in xs]
        for index, (x, (low, high), net) in enumerate(placed):
            for other_x, (other_low, other_high), other in placed[index + 1:]:
                overlap = low <= other_high + 1.0 and other_low <= high + 1.0
                assert not overlap or abs(x - other_x) >= RISER_PITCH - 0.01, f"risers {net} and {other} meet"

    def bridges(self):
        tap = self.neighbour_tap(next(row for row in self.rows if row.name == "pmos_small"))
        for net, offset in BRIDGES.items():
            xs, y = self.risers[net], tap.centre + offset
            assert all(self.span(net, x)[0] < y < self.span(net, x)[1] for x in xs), f"bridge of {net}"
            rect(self.cell, "Metal5", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
            for x in xs:
                via(self.cell, "Via4", x, y)

    def wells(self):
        rows = {row.name: row for row in self.rows}
        taps = [item for item in self.items if isinstance(item, Tap) and item.kind == "ntap1"]
        rect(self.cell, "NWell", self.left, rows["pmos_small"].global_y(-1.0), self.right, taps[1].bottom + 1.7)
        left, right = taps[2].span
        rect(self.cell, "NWell", left, taps[2].bottom - 0.3, right, rows["pair"].global_y(-1.0))

    def pins(self):
        for tap in (self.taps["vss"][0], self.taps["vdd"][0]):
            y = tap.bottom + 0.2
            pin(self.cell, "Metal1", self.left + 0.3, y + 0.1, self.left + 1.3, y + 0.9, tap.net)
        for net in PORTS:
            if net in self.risers:
                x = self.risers[net][0]
                high = self.span(net, x)[1]
                pin(self.cell, "Metal4", x - RISER_HALF, high - 0.25, x + RISER_HALF, high + 0.25, net)
                continue
            row, side, level, _ = next(key for key in self.pieces if key[3] == net)
            y = row.global_y(row.track_y(side, level))
            x = min(self.pieces[(row, side, level, net)])
            pin(self.cell, "Metal3", x - 0.145, y - TRACK_HALF, x + 0.3, y + TRACK_HALF, net)


def ota(layout):
    return Block(layout).draw()
