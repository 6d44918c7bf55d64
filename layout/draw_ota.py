"""Draws the first stage `ota` of cupchop with IHP's PCells.

Devices sit in rows of shared diffusion, and every finger's gate and every source/drain strip
of a row is given a net, so that pairs and mirrors interleave inside one active area with
shorted dummies at its ends. Gates join through poly bars and Metal2 stubs on one side of a
row, strips through Metal2 straps on the other, onto Metal3 tracks along the row; Metal4
risers join one net's tracks across rows, and supply strips run on Metal1 into the tap beside.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw_core import db, device, pin, place, rect, shift, via  # noqa: E402

TRACK_PITCH, TRACK_HALF = 0.62, 0.15
GATE_Y = -0.40  # gate contact row below the active area
STRAP_Y = 0.25  # Via1 above the active area
RISER_PITCH, RISER_HALF = 0.8, 0.15
SEGMENT_GAP = 1.5
WELL_GAP = 3.0  # between the vdd well's tap and the input pair's well tap
PAIRS = {"o1n": "o1p", "fl": "fr", "sl": "sr", "vgp": "vgn"}  # left net: right net


class Segment:
    """One PCell of `len(gates)` fingers with a net on every strip and every gate."""

    def __init__(self, kind, width, length, strips, gates, centre=0.0):
        assert len(strips) == len(gates) + 1
        self.kind, self.width, self.length = kind, width, length
        self.strips, self.gates = strips, gates
        self.pitch = length + 0.38
        self.size = len(gates) * self.pitch + 0.3
        self.left = centre - self.size / 2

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


def paired(first, pairs, drains, last, source):
    """Strips and fingers of two-finger groups around drain strips, between end pieces."""
    strips, gates = list(first[0]), list(first[1])
    for label in pairs:
        drain, gate = drains[label]
        strips += [drain, source]
        gates += [gate, gate]
    return strips + last[0], gates + last[1]


class Tap:
    height = 1.4

    def __init__(self, kind, net, span=None):
        self.kind, self.net, self.span = kind, net, span
        self.bottom = 0.0

    @property
    def centre(self):
        return self.bottom + 0.7


class Row:
    """Segments whose gates face one way and strips the other; `up` puts the strips above."""

    def __init__(self, name, segments, supply, up):
        self.name, self.segments, self.supply, self.up = name, segments, supply, up
        self.active = max(s.width for s in segments)
        self.gate_nets = unique(s.gates[i] for s in segments for i in range(len(s.gates)) if not s.dummy(i))
        self.strip_nets = unique(n for s in segments for n in s.strips if n != supply)
        self.low = -1.25 - max(len(self.gate_nets) - 1, 0) * TRACK_PITCH - 0.5
        self.high = self.strip_track(self.strip_nets[-1]) + 0.5 if self.strip_nets else self.active + 0.7
        self.base = 0.0
        self.height = self.high - self.low

    def gate_track(self, net):
        return -1.25 - self.gate_nets.index(net) * TRACK_PITCH

    def strip_track(self, net):
        return self.active + 0.95 + self.strip_nets.index(net) * TRACK_PITCH

    def place(self, bottom):
        self.base = bottom - self.low if self.up else bottom + self.high

    @property
    def trans(self):
        return db.DCplxTrans(1, 0, not self.up, 0, self.base)

    def global_y(self, y):
        return self.base + y if self.up else self.base - y


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


# ---------------------------------------------------------------- floor plan

P, N = "pmos", "nmos"
MIRROR = 4.0, 2.0
SINK = 0.6, 5.0
PAIR = 10.0, 0.5


def mirror_rows():
    drains = {"T": ("tail", "ib"), "I": ("ib", "ib"), "C": ("vcn", "ib")}
    upper = paired((["sl", "sl", "vdd", "sl", "vdd", "sl", "vdd"], ["sl"] + ["ib"] * 5),
                   "TTTTTIIITTTTT", drains,
                   (["sr", "vdd", "sr", "vdd", "sr", "sr"], ["ib"] * 5 + ["sr"]), "vdd")
    lower = paired((["ibdac", "ibdac", "vdd"], ["ibdac", "ib"]), "TTTTTTTICITTTTTTT", drains,
                   (["vbn", "vdd", "vbn", "vbn"], ["ib"] * 3 + ["vbn"]), "vdd")
    return (Row("mirror_upper", [Segment(P, *MIRROR, *upper, 0.0)], "vdd", True),
            Row("mirror_lower", [Segment(P, *MIRROR, *lower, 0.0)], "vdd", False))


def pair_row():
    drains = {"A": ("fl", "vgp"), "B": ("fr", "vgn")}
    strips, gates = paired((["tail", "tail"], ["tail"]), "ABBAABBAABBA", drains, (["tail"], ["tail"]), "tail")
    return Row("pair", [Segment(P, *PAIR, strips, gates, 0.0)], "tail", False)


def sink_row(name, pattern, up):
    drains = {"L": ("fl", "vbn"), "R": ("fr", "vbn")}
    strips, gates = paired((["vss", "vss"], ["vss"]), pattern, drains, (["vss"], ["vss"]), "vss")
    return Row(name, [Segment(N, *SINK, strips, gates, 0.0)], "vss", up)


def pack(centre, left, right):
    """Places segments outward from one centred on x = 0."""
    edge = centre.size / 2
    for segment in left:
        segment.left = -edge - SEGMENT_GAP - segment.size
        edge += SEGMENT_GAP + segment.size
    edge = centre.size / 2
    for segment in right:
        segment.left = edge + SEGMENT_GAP
        edge += SEGMENT_GAP + segment.size
    centre.left = -centre.size / 2
    return left[::-1] + [centre] + right


def small_rows():
    """Cascodes, sources, replicas, standby and reset, mirrored about x = 0 where they pair."""
    nmos = pack(Segment(N, 1.0, 0.13, ["o1p", "o1n"], ["o1r"]),
                [Segment(N, 3.0, 2.0, ["fl", "o1n", "fl"], ["vcn", "vcn"]),
                 Segment(N, 0.6, 5.0, ["vcp", "vss", "vbm", "vbn", "vbm", "vss"], ["vbn"] * 5)],
                [Segment(N, 3.0, 2.0, ["fr", "o1p", "fr"], ["vcn", "vcn"]),
                 Segment(N, 0.5, 6.0, ["vss", "vcm1", "vcn"], ["vcn", "vcn"]),
                 Segment(N, 0.5, 0.13, ["vbn", "vss", "vcn"], ["bias_enb"] * 2)])
    pmos = pack(Segment(P, 1.0, 0.13, ["o1p", "o1n"], ["o1rb"]),
                [Segment(P, 3.0, 0.3, ["sl", "o1n", "sl", "o1n"], ["vcp"] * 3),
                 Segment(P, 0.5, 0.5, ["vdd", "sl", "vdd", "sl", "vdd"], ["vcmc"] * 4),
                 Segment(P, 1.4, 2.0, ["vdd", "vcp"], ["vcp"])],
                [Segment(P, 3.0, 0.3, ["o1p", "sr", "o1p", "sr"], ["vcp"] * 3),
                 Segment(P, 0.5, 0.5, ["vdd", "sr", "vdd", "sr", "vdd"], ["vcmc"] * 4),
                 Segment(P, 0.5, 0.13, ["ib", "vdd", "vcmc"], ["bias_en"] * 2)])
    return Row("nmos_small", nmos, "vss", False), Row("pmos_small", pmos, "vdd", True)


def floor_plan():
    """Rows and taps from the bottom up."""
    upper, lower = mirror_rows()
    nmos_small, pmos_small = small_rows()
    pair = pair_row()
    pair_span = (pair.segments[0].left - 1.0, pair.segments[0].left + pair.segments[0].size + 1.0)
    return [Tap("ptap1", "vss"), sink_row("sink_a", "LRRLR", False), sink_row("sink_b", "RLLRL", True),
            Tap("ptap1", "vss"), nmos_small, pmos_small, Tap("ntap1", "vdd"), lower, upper,
            Tap("ntap1", "vdd"), Tap("ntap1", "tail", pair_span), pair]


# ---------------------------------------------------------------- drawing

class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota")
        self.items = floor_plan()
        rows = [item for item in self.items if isinstance(item, Row)]
        self.left = min(s.left for r in rows for s in r.segments) - 2.0
        self.right = max(s.left + s.size for r in rows for s in r.segments) + 2.0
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
        self.tracks = {}  # net -> list of (row, side, xs)
        self.taps = {}  # net -> list of taps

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
        self.risers = self.place_risers()
        for net, tracks in self.tracks.items():
            for row, side, xs in tracks:
                self.bus(row, side, net, xs + [x for x, _ in self.risers.get(net, [])])
        for net, risers in self.risers.items():
            for x, (bottom, top) in risers:
                rect(self.cell, "Metal4", x - RISER_HALF, bottom - 0.25, x + RISER_HALF, top + 0.25)
        self.wells()
        self.pins()
        return self.cell

    def tap(self, tap):
        left, right = tap.span
        place(self.cell, device(self.layout, tap.kind, w=f"{right - left:.3f}u", l="1u"), left, tap.bottom + 0.2)

    def row(self, row):
        trans = row.trans
        tap = self.neighbour_tap(row)
        tap_local = abs(tap.centre - row.base)
        gate_xs, strip_xs = {}, {}
        for segment in row.segments:
            self.cell.insert(db.DCellInstArray(segment.cell(self.layout).cell_index(),
                                               trans * shift(segment.left, 0)))
            self.gates(row, segment, trans, gate_xs)
            for k, net in enumerate(segment.strips):
                x = segment.strip_x(k)
                if net == row.supply:
                    rect(self.cell, "Metal1", x - 0.105, segment.width - 0.1, x + 0.105, tap_local, trans)
                    continue
                rect(self.cell, "Metal1", x - 0.105, segment.width - 0.1, x + 0.105, segment.width + STRAP_Y, trans)
                via(self.cell, "Via1", x, segment.width + STRAP_Y, trans=trans)
                strip_xs.setdefault(net, []).append(x)
                track = row.strip_track(net)
                rect(self.cell, "Metal2", x - 0.1, segment.width + STRAP_Y, x + 0.1, track, trans)
                via(self.cell, "Via2", x, track, trans=trans)
        for side, found in (("gate", gate_xs), ("strip", strip_xs)):
            for net, xs in found.items():
                self.tracks.setdefault(net, []).append((row, side, xs))

    def gates(self, row, segment, trans, found):
        fingers = len(segment.gates)
        index = 0
        while index < fingers:
            if segment.dummy(index):
                self.dummy_gate(segment, index, trans)
                index += 1
                continue
            last = index
            while last + 1 < fingers and not segment.dummy(last + 1) \
                    and segment.gates[last + 1] == segment.gates[index]:
                last += 1
            left, right = segment.finger_edges(index)[0], segment.finger_edges(last)[1]
            count = last - index + 1
            if count <= 4:
                contacts = [(left + right) / 2]
            else:
                contacts = [sum(segment.finger_edges(i)) / 2 for i in range(index + 1, last, 6)]
            rect(self.cell, "GatPoly", left, GATE_Y - 0.22, right, -0.18, trans)
            for x in contacts:
                rect(self.cell, "GatPoly", x - 0.15, GATE_Y - 0.22, x + 0.15, -0.18, trans)
                rect(self.cell, "Cont", x - 0.08, GATE_Y - 0.08, x + 0.08, GATE_Y + 0.08, trans)
                via(self.cell, "Via1", x, GATE_Y, trans=trans)
                rect(self.cell, "Metal1", x - 0.145, GATE_Y - 0.19, x + 0.145, GATE_Y + 0.19, trans)
                net = segment.gates[index]
                track = row.gate_track(net)
                rect(self.cell, "Metal2", x - 0.1, track, x + 0.1, GATE_Y, trans)
                via(self.cell, "Via2", x, track, trans=trans)
                found.setdefault(net, []).append(x)
            index = last + 1

    def dummy_gate(self, segment, index, trans):
        """Ties a dummy's gate to its outer strip on Metal1."""
        left, right = segment.finger_edges(index)
        centre = (left + right) / 2
        outer = segment.strip_x(index if index == 0 else index + 1)
        rect(self.cell, "GatPoly", min(left, centre - 0.15), GATE_Y - 0.22, max(right, centre + 0.15), -0.18, trans)
        rect(self.cell, "Cont", centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08, trans)
        rect(self.cell, "Metal1", min(outer, centre) - 0.145, GATE_Y - 0.145, max(outer, centre) + 0.145,
             GATE_Y + 0.145, trans)
        rect(self.cell, "Metal1", outer - 0.105, GATE_Y, outer + 0.105, 0.1, trans)

    def landings(self, net):
        """Global y of every track and tap of a net."""
        ys = [row.global_y(row.gate_track(net) if side == "gate" else row.strip_track(net))
              for row, side, _ in self.tracks.get(net, [])]
        return ys + [tap.centre for tap in self.taps.get(net, [])]

    def place_risers(self):
        """Metal4 risers; each differential pair of nets gets two slots mirrored about x = 0."""
        risers, taken = {}, []
        nets = [n for n in set(self.tracks) | set(self.taps) if len(self.landings(n)) > 1]
        for net in sorted(nets, key=lambda n: (n not in PAIRS, -len(self.landings(n)), n)):
            if net in PAIRS.values():
                continue
            ys = self.landings(net)
            span = (min(ys), max(ys))
            if net in PAIRS:
                ys += self.landings(PAIRS[net])
                span = (min(ys), max(ys))
                x = self.free_slot(-abs(self.median(net)), span, taken, mirrored=True)
                for name, slot in ((net, x), (PAIRS[net], -x)):
                    taken.append((slot, span))
                    risers[name] = [(slot, span)]
                continue
            if net in self.taps and net not in self.tracks:
                wanted = [self.left + 1.0, self.right - 1.0]
            else:
                wanted = [self.median(net)]
            for x in wanted:
                x = self.free_slot(x, span, taken)
                taken.append((x, span))
                risers.setdefault(net, []).append((x, span))

        # tap landings, pads grown to the metals' minimum area
        for net, tap_list in self.taps.items():
            for tap in tap_list:
                for x, _ in risers.get(net, []):
                    for cut in ("Via1", "Via2", "Via3"):
                        via(self.cell, cut, x, tap.centre)
                    for metal in ("Metal2", "Metal3"):
                        rect(self.cell, metal, x - 0.145, tap.centre - 0.3, x + 0.145, tap.centre + 0.3)
        return risers

    def median(self, net):
        xs = sorted(x for _, _, found in self.tracks[net] for x in found)
        return xs[len(xs) // 2]

    @staticmethod
    def free_slot(wanted, span, taken, mirrored=False):
        """The nearest riser slot to `wanted` that is clear over `span` (and, mirrored, at -x too)."""
        def clear(x):
            return all(abs(x - other) > RISER_PITCH - 0.01 or span[0] > high + 1.0 or span[1] < low - 1.0
                       for other, (low, high) in taken)

        if mirrored:
            start = min(-RISER_PITCH / 2, (round(wanted / RISER_PITCH - 0.5) + 0.5) * RISER_PITCH)
            for step in range(200):
                x = start - RISER_PITCH * step
                if clear(x) and clear(-x):
                    return x
        else:
            start = round(wanted / RISER_PITCH) * RISER_PITCH
            for step in range(200):
                x = start + RISER_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
                if clear(x):
                    return x
        raise RuntimeError("no riser slot")

    def bus(self, row, side, net, xs):
        y = row.gate_track(net) if side == "gate" else row.strip_track(net)
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 0.6:
            left = round((left + right) / 2 / 0.005) * 0.005 - 0.3
            right = left + 0.6
        rect(self.cell, "Metal3", left, y - TRACK_HALF, right, y + TRACK_HALF, row.trans)
        for x, _ in self.risers.get(net, []):
            via(self.cell, "Via3", x, y, trans=row.trans)

    def wells(self):
        rows = {item.name: item for item in self.items if isinstance(item, Row)}
        taps = [item for item in self.items if isinstance(item, Tap) and item.kind == "ntap1"]
        pmos = rows["pmos_small"]
        bottom = pmos.global_y(-1.0)
        rect(self.cell, "NWell", self.left, bottom, self.right, taps[1].bottom + 1.7)
        pair = rows["pair"]
        left, right = taps[2].span
        rect(self.cell, "NWell", left, taps[2].bottom - 0.3, right, pair.global_y(-1.0))

    def pins(self):
        for tap, name in ((self.items[0], "vss"), (self.taps["vdd"][0], "vdd")):
            y = tap.bottom + 0.2
            pin(self.cell, "Metal1", self.left + 0.3, y + 0.1, self.left + 1.3, y + 0.9, name)
        ports = ["vgp", "vgn", "o1p", "o1n", "ib", "fl", "fr", "vcmc", "o1r", "o1rb", "bias_en",
                 "bias_enb", "vbn", "ibdac"]
        for net in ports:
            if net in self.risers:
                x, (low, high) = self.risers[net][0]
                pin(self.cell, "Metal4", x - RISER_HALF, high - 0.25, x + RISER_HALF, high + 0.25, net)
                continue
            row, side, xs = self.tracks[net][0]
            y = row.global_y(row.gate_track(net) if side == "gate" else row.strip_track(net))
            x = min(xs)
            pin(self.cell, "Metal3", x - 0.2, y - TRACK_HALF, x + 0.3, y + TRACK_HALF, net)


def ota(layout):
    return Block(layout).draw()
