#!/usr/bin/env python3
"""Draw the unit array of dac_array with the kit's PCells and write its GDS views."""

import argparse
import atexit
import itertools
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes and deletes its preprocessed modules under fixed names in the temporary
# folder, so two drawings at once (a fault's build beside another's) remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw_array_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# unit cell in um, lane on the right
# switches and top cascodes sit by the lane to keep the branch and output wiring short
UNIT_W = 29.5
LANE_W = 5.0
GATE_X = {"vbn": 0.6, "vbc": 12.4, "vbt": 14.6, "gn": 15.8, "s": 17.0, "sb": 18.2}
# the branch straps stand 2 to 3 um clear of every other strap, because their coupling sets the
# branch-node pole at complementary current
DRAIN_X = {"na": 13.0, "nca": 13.6, "nc": 20.0, "ncc": 22.0, "bp": 24.2, "bn": 27.2}
STRAP_X = {**GATE_X, **DRAIN_X}
VSS_X = (4.6, 8.6)
BYPASS_X = {"bp": 1.9, "bn": 28.6, "s": 9.4, "gn": 10.4, "sb": 11.4}
LANE_BUS = {"outp": 1.0, "outn": 4.0}
GLOBALS = ["vbn", "vbc", "vbt"]
SEGMENT_NODES = ["na", "bp", "nc", "nca", "bn", "ncc", "s", "gn", "sb"]
EXTERNAL_NODES = ["bp", "s", "gn", "sb", "bn"]
GATE_NODES = ["s", "gn", "sb"]
SPACED = {"bp", "bn", "nc", "ncc", "s", "sb"}

# device rows from the bottom: name, w, l, ng, x, even fingers' net, odd fingers' net, gate
ROWS = [
    ("M0", 6.0, 4.5, 5, 4.4, "vss", "na", "vbn"),
    ("MC0", 1.2, 4.5, 1, 4.4, "vss", "nca", "vbn"),
    ("M1", 3.0, 1.0, 5, 14.2, "na", "nc", "vbc"),
    ("MC1", 0.6, 1.0, 1, 14.2, "nca", "ncc", "vbc"),
    "ptap",
    ("SA", 1.5, 0.45, 2, 20.8, "nc", "bp", "s"),
    ("SB", 1.5, 0.45, 2, 20.8, "nc", "bn", "sb"),
    ("SCA", 0.3, 0.45, 1, 20.8, "ncc", "bn", "s"),
    ("SCB", 0.3, 0.45, 1, 20.8, "ncc", "bp", "sb"),
    ("TP", 2.0, 0.45, 2, 25.4, "outp", "bp", "vbt"),
    ("TN", 2.0, 0.45, 2, 25.4, "outn", "bn", "gn"),
]

WEIGHTS = [32] * 7 + [16, 8, 4, 2, 1]
B4, B3, B2, B1, B0 = 7, 8, 9, 10, 11
TOP_SEGMENTS = [0, 2, 4, 6, B1, B3, B2]
BOTTOM_SEGMENTS = [1, 3, 5, B0, B4]
# centre columns from the bottom are b0 beside the spare dummy, b4, b3, b2 and b1
# the end segments reach their channel directly and the others take bypass tracks
CENTRE_ROWS = [B0] + [B4] * 8 + [B3] * 4 + [B2] * 2 + [B1]
BYPASSED = {B4: ("bottom", 7, 1), B3: ("top", 7, 12), B2: ("top", 8, 13)}
TRACK_PITCH = 0.7


def um(value):
    return f"{value:.6g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.text = {name: self.layout.layer(LAYERS[name][0], 25) for name in METALS}
        self.pin = {name: self.layout.layer(LAYERS[name][0], 2) for name in METALS}
        self.pcells = {}

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def boxes(self, cell, layer):
        return [shape.dbbox() for shape in cell.each_shape(self.layer[layer])]

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        cell.shapes(self.layer[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, metal, name, x, y):
        cell.shapes(self.text[metal]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        cell.shapes(self.pin[metal]).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def cuts(self, cell, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred. Arrays over 3 by 3 need the wider space."""
        size, space = (0.42, 0.42) if cut == "TopVia1" else (0.19, 0.22)

        def count(space):
            pitch = size + space
            return (max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1),
                    max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1))

        nx, ny = count(space)
        if cut != "TopVia1" and nx > 3 and ny > 3:
            space = 0.29
            nx, ny = count(space)
        pitch = size + space
        x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, cell, lower, x, y):
        """One cut from METALS[lower] to the metal above. Metal2 pads run along the vertical straps
        and Metal3 pads along the horizontal tracks, so neither reaches a neighbouring line."""
        self.box(cell, CUTS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pads = {"Metal2": (0.15, 0.25), "Metal3": (0.25, 0.15), "Metal4": (0.25, 0.25)}
        for metal in METALS[lower:lower + 2]:
            if metal in pads:
                half_x, half_y = pads[metal]
                self.box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, cell, x, y, lower, upper):
        for level in range(lower, upper):
            self.via(cell, level, x, y)

    def device(self, cell, x0, y0, w, l, ng, lower_span, upper_span, gate_x, flip=False):
        """A PCell transistor with its even fingers on a lower bar, odd ones on an upper bar and its
        gates joined by a poly bar under the device with a contact at gate_x."""
        d = -1 if flip else 1
        finger = w / ng
        pcell = self.pcell("nmosHV", w=um(w), l=um(l), ng=str(ng))
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(1, 0, flip, x0, y0)))

        def span(x1, x2, y1, y2, layer="Metal1"):
            self.box(cell, layer, x1, y0 + d * y1, x2, y0 + d * y2)

        strips = sorted(box.left for box in self.boxes(pcell, "Metal1"))
        poly_end = max(box.right for box in self.boxes(pcell, "GatPoly"))
        right = max(box.right for box in self.boxes(pcell, "Activ"))
        if len(strips) != ng + 1:
            raise RuntimeError(f"nmosHV w={w} ng={ng} has {len(strips)} contact strips")
        for i, strip in enumerate(strips):
            x = x0 + strip
            if i % 2 == 0:
                span(x, x + 0.16, -0.54, finger)
            else:
                span(x, x + 0.16, 0, finger + 0.54)
        span(*lower_span, -0.54, -0.2)
        span(*upper_span, finger + 0.2, finger + 0.54)
        span(gate_x - 0.2, x0 + poly_end, -0.54, -0.18, "GatPoly")
        span(gate_x - 0.08, gate_x + 0.08, -0.44, -0.28, "Cont")
        span(gate_x - 0.2, gate_x + 0.2, -0.56, -0.16)
        return {
            "lower": y0 - d * 0.37,
            "upper": y0 + d * (finger + 0.37),
            "gate": y0 - d * 0.36,
            "right": x0 + right,
            "top": y0 + d * (finger + 0.54),
        }


def row_places():
    """y of each device row and of the tie row, and the unit height."""
    places, cursor = [], 0.2
    for row in ROWS:
        if row == "ptap":
            places.append(cursor + 0.05)
            cursor += 0.05 + 0.5 + 0.4
        else:
            y = cursor + 0.54
            places.append(snap(y))
            cursor = snap(y + row[1] / row[3] + 0.54 + 0.4)
    return places, snap(cursor - 0.4 + 0.2)


PLACES, UNIT_H = row_places()


def unit_cell(drawing, kind):
    """kind is unit, unit_cut (segment straps start above the bottom) or dummy (every terminal on vss)."""
    cell = drawing.layout.create_cell({"unit": "array_unit", "unit_cut": "array_unit_cut", "dummy": "array_dummy"}[kind])
    dummy = kind == "dummy"
    spine = GATE_X["vbn"]
    y_low, y_high = UNIT_H, 0
    for row, y in zip(ROWS, PLACES):
        if row == "ptap":
            tie = drawing.pcell("ptap1", w=um(UNIT_W - 1.0), l="0.5u")
            cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(0.5, y))))
            drawing.box(cell, "Metal1", 0.66, y + 0.05, UNIT_W - 0.66, y + 0.45)
            drawing.cuts(cell, "Via1", VSS_X[0], y + 0.05, VSS_X[1], y + 0.45)
            drawing.box(cell, "Metal2", VSS_X[0], y - 0.05, VSS_X[1], y + 0.55)
            continue
        name, w, l, ng, x0, low_net, high_net, gate_net = row
        right = x0 + ng * (l + 0.38) + 0.3

        def reach(net):
            if dummy:
                return (spine - 0.2, right)
            if net == "vss":
                return (min(x0, VSS_X[0]), max(right, VSS_X[1]))
            if net in ("outp", "outn"):
                return (x0, UNIT_W - 0.3)
            return (min(x0, STRAP_X[net] - 0.15), max(right, STRAP_X[net] + 0.25))

        gate_x = spine if dummy else GATE_X[gate_net]
        if not dummy and reach(low_net)[0] < gate_x + 0.45:
            raise RuntimeError(f"{name}: the lower bar runs into the gate contact")
        pins = drawing.device(cell, x0, y, w, l, ng, reach(low_net), reach(high_net), gate_x)
        y_low, y_high = min(y_low, pins["lower"] - 0.17), max(y_high, pins["upper"] + 0.17)
        if dummy:
            continue
        drawing.via(cell, 0, gate_x, pins["gate"])
        for net, y_bar in ((low_net, pins["lower"]), (high_net, pins["upper"])):
            if net == "vss":
                drawing.cuts(cell, "Via1", VSS_X[0], y_bar - 0.17, VSS_X[1], y_bar + 0.17)
            elif net in STRAP_X:
                drawing.via(cell, 0, STRAP_X[net], y_bar)

    if dummy:
        drawing.box(cell, "Metal1", spine - 0.2, y_low, spine + 0.2, y_high)
        return cell

    # the break sits at the bottom, because the tn via pad on bn reaches within 0.12 um of the top
    bottom_cut = 0.3 if kind == "unit_cut" else 0.0
    for net, x in STRAP_X.items():
        drawing.box(cell, "Metal2", x - 0.15, bottom_cut if net in SEGMENT_NODES else 0, x + 0.15, UNIT_H)
    drawing.box(cell, "Metal2", VSS_X[0], 0, VSS_X[1], UNIT_H)
    return cell


class Floorplan:
    """Columns -1 and 16 and rows -1 and 16 are the dummy ring. Odd columns are mirrored, so the
    two columns of a segment are mirror images and each lane sits between columns 2p and 2p + 1."""

    def __init__(self):
        self.left = {}
        x = 0.0
        for c in range(-1, 17):
            self.left[c] = x
            x += UNIT_W + (LANE_W if 0 <= c <= 14 and c % 2 == 0 else 0)
        self.right_edge = x
        self.segment = {}
        for k in range(7):
            for r in range(16):
                self.segment[(k, r)] = k
                self.segment[(15 - k, r)] = k
        for c in (7, 8):
            for r, segment in enumerate(CENTRE_ROWS):
                self.segment[(c, r)] = segment
        del self.segment[(8, 0)]

    def mirrored(self, c):
        return c % 2 == 1

    def x(self, c, local):
        return self.left[c] + (UNIT_W - local if self.mirrored(c) else local)

    def span(self, c, a, b):
        x1, x2 = self.x(c, a), self.x(c, b)
        return min(x1, x2), max(x1, x2)


def build(drawing, name):
    fp = Floorplan()
    top = drawing.layout.create_cell(name)
    cells = {kind: unit_cell(drawing, kind) for kind in ("unit", "unit_cut", "dummy")}
    d = drawing

    # units and the dummy ring
    for c in range(-1, 17):
        for r in range(-1, 17):
            segment = fp.segment.get((c, r))
            if segment is None:
                kind = "dummy"
            elif fp.segment.get((c, r - 1), segment) != segment:
                kind = "unit_cut"
            else:
                kind = "unit"
            if fp.mirrored(c):
                trans = db.DTrans(db.DTrans.M90, db.DVector(fp.left[c] + UNIT_W, r * UNIT_H))
            else:
                trans = db.DTrans(db.DVector(fp.left[c], r * UNIT_H))
            top.insert(db.DCellInstArray(cells[kind].cell_index(), trans))

    top_edge, bottom_edge = 17 * UNIT_H, -UNIT_H
    tracks = {"top": channel_tracks("top"), "bottom": channel_tracks("bottom")}
    track_y = {}
    for side, names in tracks.items():
        for key in names:
            track_y[key] = top_edge + names[key] if side == "top" else bottom_edge - names[key]
    points = {key: [] for key in track_y}

    risers = {"top": [], "bottom": []}

    def strap(x, y_from, key):
        y_to = track_y[key]
        d.box(top, "Metal2", x - 0.15, y_from, x + 0.15, y_to + (0.2 if y_to > y_from else -0.2))
        d.via(top, 1, x, y_to)
        points[key].append(x)
        risers["top" if y_to > y_from else "bottom"].append((x - 0.15, x + 0.15))

    # bias straps of every active column rise to the top channel
    for c in range(16):
        for net in GLOBALS:
            strap(fp.x(c, GATE_X[net]), 0, ("global", net))

    # each column of a thermometer segment keeps its own internal and branch nodes, and only its
    # gates leave the array into the segment's channel
    for k in range(7):
        side = "top" if k in TOP_SEGMENTS else "bottom"
        for c in (k, 15 - k):
            for net in GATE_NODES:
                y_from = 16 * UNIT_H - 0.5 if side == "top" else 0.5
                strap(fp.x(c, STRAP_X[net]), y_from, (k, net))
    # the internal and branch nodes of the column halves keep their schematic names in the extraction
    for k in range(7):
        for c, half in ((k, "a"), (15 - k, "b")):
            for net in DRAIN_X:
                d.label(top, "Metal2", f"{net}{k}{half}", fp.x(c, STRAP_X[net]), 8.5 * UNIT_H)
    for c in (7, 8):
        for net in SEGMENT_NODES:
            strap(fp.x(c, STRAP_X[net]), 16 * UNIT_H - 0.5, (B1, net))
    for net in EXTERNAL_NODES:
        strap(fp.x(7, STRAP_X[net]), 0.5, (B0, net))

    # middle binary segments: their columns joined across on metal3, then bypass tracks to a channel
    def jumper(r, j, x1, x2):
        y = r * UNIT_H + 2.0 + j * 0.9
        d.box(top, "Metal3", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)
        d.via(top, 1, x1, y)
        d.via(top, 1, x2, y)
        return y

    for segment, (side, c, r) in BYPASSED.items():
        for j, net in enumerate(SEGMENT_NODES):
            jumper(r, j, fp.x(7, STRAP_X[net]), fp.x(8, STRAP_X[net]))
        # the bypass leaves from the segment's row nearest its channel
        r_out = max(row for row in range(16) if CENTRE_ROWS[row] == segment) if side == "top" else r
        first = len(SEGMENT_NODES) if r_out == r else 0
        for j, net in enumerate(EXTERNAL_NODES):
            x = fp.x(c, BYPASS_X[net])
            y = jumper(r_out, first + j, fp.x(c, STRAP_X[net]), x)
            strap(x, y, (segment, net))

    # test cascodes and branch-P dummies in the channels
    for side in ("top", "bottom"):
        risers[side] += [fp.span(c, *VSS_X) for c in range(-1, 17)]
        for segment, role, c, weight in channel_wanted(side):
            if segment < 7:
                x = fp.x(c, STRAP_X["bn" if role == "TT" else "bp"])
                risers[side].append((x - 0.15, x + 0.15))
    lines = {side: channel_devices(d, top, fp, side, track_y, points, risers) for side in ("top", "bottom")}
    for net in ("tpad", "vlo"):
        x = side_x(fp, net)
        d.box(top, "Metal3", x - 0.25, lines["bottom"][net], x + 0.25, lines["top"][net])

    # channel tracks on metal3 and the port labels on them
    for key, y in track_y.items():
        xs = points[key]
        if not xs:
            raise RuntimeError(f"track {key} has no connection")
        d.box(top, "Metal3", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        segment, net = key
        if segment == "global":
            d.label(top, "Metal3", net, min(xs), y)
        elif net in ("s", "sb", "gn"):
            d.label(top, "Metal3", f"{net}{segment}", min(xs), y)

    output_lanes(d, top, fp)
    supply(d, top, fp)

    # thick gate oxide over every device
    box = top.dbbox()
    d.box(top, "ThickGateOx", fp.left[-1] - 0.5, box.bottom - 0.5, fp.right_edge + 0.5, box.top + 0.5)
    return top


def channel_tracks(side):
    """Distance of each track from the ring. Branch, common-node and switch-gate tracks get a free
    track on each side."""
    keys = [("global", net) for net in GLOBALS] if side == "top" else []
    for segment in TOP_SEGMENTS if side == "top" else BOTTOM_SEGMENTS:
        if segment < 7:
            nodes = GATE_NODES
        elif segment in (B4, B3, B2, B0):
            nodes = EXTERNAL_NODES
        else:
            nodes = SEGMENT_NODES
        keys += [(segment, net) for net in nodes]
    offsets, cursor = {}, 1.0
    for key in keys:
        spaced = key[1] in SPACED
        cursor += TRACK_PITCH if spaced else 0
        offsets[key] = round(cursor, 3)
        cursor += TRACK_PITCH * (2 if spaced else 1)
    return offsets


def channel_depth(side):
    return max(channel_tracks(side).values()) + TRACK_PITCH


def channel_wanted(side):
    """(segment, TT or TD, column, weight) of every device in one channel. Each column of a thermometer
    segment has a TT half in the segment's channel and a TD half in the other one, both on its own
    branch straps."""
    wanted = []
    for k in range(7):
        role = "TT" if (k in TOP_SEGMENTS) == (side == "top") else "TD"
        wanted += [(k, role, c, WEIGHTS[k] // 2) for c in (k, 15 - k)]
    small = {"top": [(B1, 7, 8), (B3, 8, 7), (B2, 7, 8)], "bottom": [(B0, 7, 7), (B4, 8, 8)]}[side]
    for segment, c_tt, c_td in small:
        wanted += [(segment, "TT", c_tt, WEIGHTS[segment]), (segment, "TD", c_td, WEIGHTS[segment])]
    return wanted


def device_width(weight):
    return weight * 0.83 + 0.3


def device_places(fp, side, risers):
    """(segment, role, column, weight, x of the device, x of its source stub, whether the stub is a
    column strap). A stub that runs down to the tracks must sit where no strap rises."""
    def free(x):
        return all(x + 0.15 + 0.5 <= low or x - 0.15 - 0.5 >= high for low, high in risers)

    by_column = {}
    for segment, role, c, weight in channel_wanted(side):
        by_column.setdefault(c, []).append((segment, role, c, weight))
    places = []
    for c, devices in sorted(by_column.items()):
        limit = fp.left[c + 1] - 0.2
        for order in itertools.permutations(devices):
            cursor, placed = fp.left[c] + 1.3, []
            for segment, role, _, weight in order:
                width = device_width(weight)
                if segment < 7:
                    source = fp.x(c, STRAP_X["bn" if role == "TT" else "bp"])
                    x0 = max(cursor, source + 0.5 - width)
                    if x0 > source - 0.5:
                        break
                    placed.append((segment, role, c, weight, x0, source, True))
                else:
                    x0 = cursor
                    for _ in range(400):
                        if free(x0 + 0.3):
                            break
                        x0 = snap(x0 + 0.05)
                    else:
                        break
                    placed.append((segment, role, c, weight, x0, x0 + 0.3, False))
                cursor = x0 + width + 1.5
            if len(placed) == len(order) and cursor - 1.5 <= limit:
                places += placed
                break
        else:
            raise RuntimeError(f"the {side} channel devices of column {c} do not fit")
    ordered = sorted((x0, x0 + device_width(weight)) for _, _, _, weight, x0, _, _ in places)
    for (_, end), (start, _) in zip(ordered, ordered[1:]):
        if start - 1.0 < end + 0.5:
            raise RuntimeError(f"channel devices overlap near x = {start:.1f}")
    return places


def channel_devices(d, top, fp, side, track_y, points, risers):
    sign = 1 if side == "top" else -1
    base = 17 * UNIT_H if side == "top" else -UNIT_H
    y_device = base + sign * (channel_depth(side) + 2.2)
    y_tie = y_device - sign * 1.6
    y_tpad = y_device + sign * (1.0 + 0.54 + 1.5)
    y_vlo = y_tpad + sign * 1.5
    y_array = 16 * UNIT_H - 0.5 if side == "top" else 0.5
    places = device_places(fp, side, risers[side])
    test_segments = sorted({segment for segment, role, *_ in places if role == "TT"})
    y_gate = {segment: y_vlo + sign * (1.5 + 1.0 * i) for i, segment in enumerate(test_segments)}
    gates = {segment: [] for segment in test_segments}
    xs = []
    for segment, role, c, weight, x0, x_source, column_strap in places:
        right = x0 + device_width(weight)
        pins = d.device(top, x0, y_device, float(weight), 0.45, weight, (x0, right), (x0, right), x0 - 0.8,
                        flip=side == "bottom")
        if not x0 + 0.2 <= x_source <= right - 0.2:
            raise RuntimeError(f"source stub of {role}{segment} falls off the device")
        d.via(top, 0, x_source, pins["lower"])
        if column_strap:
            d.box(top, "Metal2", x_source - 0.15, y_array, x_source + 0.15, pins["lower"])
        else:
            net = "bn" if role == "TT" else "bp"
            d.box(top, "Metal2", x_source - 0.15, pins["lower"], x_source + 0.15, track_y[(segment, net)])
            d.via(top, 1, x_source, track_y[(segment, net)])
            points[(segment, net)].append(x_source)

        x_drain = right - 0.5
        d.via(top, 0, x_drain, pins["upper"])
        d.box(top, "Metal2", x_drain - 0.15, pins["upper"], x_drain + 0.15, y_tpad)
        d.via(top, 1, x_drain, y_tpad)

        x_gate = x0 - 0.8
        d.via(top, 0, x_gate, pins["gate"])
        y_to = y_gate[segment] if role == "TT" else y_vlo
        d.box(top, "Metal2", x_gate - 0.15, pins["gate"], x_gate + 0.15, y_to)
        d.via(top, 1, x_gate, y_to)
        if role == "TT":
            gates[segment].append(x_gate)
        xs += [x_gate, right]

    # one gate line for the test cascodes of each segment
    for segment, x_gates in gates.items():
        y = y_gate[segment]
        d.box(top, "Metal3", min(x_gates) - 0.25, y - 0.25, max(x_gates) + 0.25, y + 0.25)
        d.label(top, "Metal3", f"gt{segment}", min(x_gates), y)

    # substrate ties beside the devices, fed by the column vss straps
    tie = d.pcell("ptap1", w=um(fp.right_edge - 1.0), l="0.5u")
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(0.5, y_tie - 0.25))))
    d.box(top, "Metal1", 0.66, y_tie - 0.2, fp.right_edge - 0.66, y_tie + 0.2)

    for y, net in ((y_tpad, "tpad"), (y_vlo, "vlo")):
        x_side = side_x(fp, net)
        d.box(top, "Metal3", x_side - 0.25, y - 0.25, max(xs) + 0.3, y + 0.25)
        d.label(top, "Metal3", net, x_side, y)
    return {"tpad": y_tpad, "vlo": y_vlo}


def side_x(fp, net):
    return fp.left[-1] - (4.0 if net == "tpad" else 6.0)


def output_lanes(d, top, fp):
    """An outp and outn bus on metal4 in each lane, joined on metal5 in the top ring row."""
    tp = ROWS.index(next(row for row in ROWS if row[0] == "TP"))
    tn = ROWS.index(next(row for row in ROWS if row[0] == "TN"))
    bar = {"outp": PLACES[tp] - 0.37, "outn": PLACES[tn] - 0.37}
    join = {"outp": 16 * UNIT_H + 2.5, "outn": 16 * UNIT_H + 8.0}
    lanes = []
    for p in range(8):
        left, right = 2 * p, 2 * p + 1
        lane = fp.left[left] + UNIT_W
        bus = {net: lane + offset for net, offset in LANE_BUS.items()}
        lanes.append(bus)
        for net in ("outp", "outn"):
            x = bus[net]
            for r in range(16):
                y = r * UNIT_H + bar[net]
                x1 = lane - 0.3 if (left, r) in fp.segment else x - 0.2
                x2 = fp.left[right] + 0.3 if (right, r) in fp.segment else x + 0.2
                d.box(top, "Metal1", x1, y - 0.17, x2, y + 0.17)
                d.stack(top, x, y, 0, 3)
            d.box(top, "Metal4", x - 0.25, bar[net] - 0.3, x + 0.25, join[net] + 1.3)
            d.cuts(top, "Via4", x - 0.25, join[net] - 1.0, x + 0.25, join[net] + 1.0)
    for net in ("outp", "outn"):
        y = join[net]
        x_first = fp.left[-1] - 8.0
        d.box(top, "Metal5", x_first, y - 1.0, lanes[-1][net] + 1.0, y + 1.0)
        d.label(top, "Metal5", net, x_first + 1.0, y)


def supply(d, top, fp):
    """vss straps down every column, tied to a TopMetal1 trunk in each ring row and to the
    substrate ties of both channels."""
    trunks = [(-UNIT_H + 1.0, -1.0), (16 * UNIT_H + 11.0, 17 * UNIT_H - 1.0)]
    ties = []
    for side in ("top", "bottom"):
        sign = 1 if side == "top" else -1
        base = 17 * UNIT_H if side == "top" else -UNIT_H
        ties.append(base + sign * (channel_depth(side) + 2.2 - 1.6))
    for c in range(-1, 17):
        x1, x2 = fp.span(c, *VSS_X)
        d.box(top, "Metal2", x1, ties[1] - 0.3, x2, ties[0] + 0.3)
        for y_tie in ties:
            d.cuts(top, "Via1", x1, y_tie - 0.2, x2, y_tie + 0.2)
        for low, high in trunks:
            y1, y2 = (low + high) / 2 - 3.0, (low + high) / 2 + 3.0
            for level, metal in ((1, "Metal3"), (2, "Metal4"), (3, "Metal5")):
                d.box(top, metal, x1, y1, x2, y2)
                d.cuts(top, CUTS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
            d.cuts(top, "TopVia1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    for low, high in trunks:
        d.box(top, "TopMetal1", fp.left[-1], low, fp.right_edge, high)
        d.label(top, "TopMetal1", "vss", fp.left[-1] + 2.0, (low + high) / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("dac_array", "dac_array_mc"):
        drawing = Drawing()
        top = build(drawing, name)
        drawing.layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    if args.png:
        picture(out / "dac_array.gds", args.png)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


if __name__ == "__main__":
    main()
