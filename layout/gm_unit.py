import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nauta_ota  # noqa: E402
from nauta_ota import (  # noqa: E402
    CUT, DIFF_LEFT, DRAIN_X, NTAP, NTAP_Y, PDIFF_BOTTOM, PTAP, PTAP_Y, RAIL_HALF, SOURCE_X, TRACK_HEIGHT, TRACKS,
    UNIT_PITCH, Pen, gate_contact, tap_strip,
)

# Groups of each row, left to right. Units alternate p n and n p along a row as in the integrators,
# so a group of two reads p n n p and its P and N fingers share one centroid. A and C keep the
# termination in the middle and the coupling from B on the same side, so the two end nodes see the
# same row. In B the two single couplings mirror each other about the centre, between the dummy units.
ROWS = {
    "units_a": [
        ("gate_load", "AX1P"),
        ("unit", 2, "GP", "GN", "AX1P", "AX1N"),
        ("unit", 2, "AX1P", "AX1N", "AX1N", "AX1P"),
        ("unit", 2, "BX1N", "BX1P", "AX1P", "AX1N"),
        ("gate_load", "AX1N"),
    ],
    "units_b": [
        ("dummy", 1),
        ("unit", 2, "VCM", "VCM", "BX1P", "BX1N"),
        ("unit", 1, "AX1P", "AX1N", "BX1P", "BX1N"),
        ("unit", 1, "OUTP", "OUTN", "BX1P", "BX1N"),
        ("unit", 2, "VCM", "VCM", "BX1P", "BX1N"),
        ("dummy", 1),
    ],
    "units_c": [
        ("gate_load", "OUTP"),
        ("unit", 2, "VCM", "VCM", "OUTP", "OUTN"),
        ("unit", 2, "OUTP", "OUTN", "OUTN", "OUTP"),
        ("unit", 2, "BX1N", "BX1P", "OUTP", "OUTN"),
        ("gate_load", "OUTN"),
    ],
}

# met3 buses: signal pairs at LEVELS steps either side of the track axis, an unpaired net on it
BUS_HEIGHT = 0.4
BUS_PITCH = 0.7
LEVELS = 3
SUPPLY_HEIGHT = 1.2
BUS_GAP = 0.3

# the nwell edge is the left edge of the cell
X0 = nauta_ota.snap(0.18 - DIFF_LEFT)
SEGMENT_REACH = 0.3
DRAIN_STRAPS = 3
AXIS = (TRACKS[0] + TRACKS[-1]) / 2


def load_finger(layout):
    cell = layout.cell("finger_load")
    if cell is None:
        cell = layout.create_cell("finger_load")
        nauta_ota.draw_finger(Pen(layout, cell), dummy=False, load=True)
    return cell


def finger_list(groups):
    """(kind, gate net, drain net, group index, gate track) of every finger, end dummies included."""
    dummy = ("dummy", None, None, None, None)
    fingers = [dummy]
    units = 0
    for index, group in enumerate(groups):
        if group[0] == "unit":
            count, inp, inn, outp, outn = group[1:]
            for _ in range(count):
                pair = [("finger", inp, outn, index, TRACKS[0]), ("finger", inn, outp, index, TRACKS[-1])]
                fingers += pair if units % 2 == 0 else pair[::-1]
                units += 1
        elif group[0] == "gate_load":
            fingers.append(("load", group[1], None, index, TRACKS[0]))
        elif group[0] == "dummy":
            fingers += [dummy] * group[1]
        else:
            raise ValueError(f"unknown group {group}")
    return fingers + [dummy]


def bus_offsets(groups):
    """Offset of every signal bus from the track axis, P nets below and their N nets mirrored above."""
    units = [group for group in groups if group[0] == "unit"]
    pairs, centre = [], []
    for first, second in [group[4:6] for group in units] + [group[2:4] for group in units]:
        if first == second:
            if first not in centre:
                centre.append(first)
            continue
        pair = tuple(sorted((first, second), key=lambda net: net.endswith("N")))
        if pair not in pairs:
            pairs.append(pair)
    paired = {net for pair in pairs for net in pair}
    for group in groups:
        if group[0] == "gate_load" and group[1] not in paired | set(centre):
            centre.append(group[1])
    if len(pairs) > LEVELS or len(centre) > 1:
        raise ValueError(f"no room for the buses of {pairs} and {centre}")
    offsets = {net: 0.0 for net in centre}
    for level, (low, high) in enumerate(pairs, 1):
        offsets[low], offsets[high] = -level * BUS_PITCH, level * BUS_PITCH
    return offsets


class Slots:
    """Strap places along a row, each one held over the y spans of the straps drawn there."""

    def __init__(self, pen, xs):
        self.pen = pen
        self.xs = sorted(xs)
        self.held = {x: [] for x in self.xs}

    @staticmethod
    def span(y_from, y_to):
        return min(y_from, y_to) - 0.2, max(y_from, y_to) + 0.2

    def free(self, x, y_from, y_to):
        low, high = self.span(y_from, y_to)
        return all(high + 0.15 < bottom or low > top + 0.15 for bottom, top in self.held[x])

    def take(self, x, y_from, y_to):
        self.held[x].append(self.span(y_from, y_to))
        self.pen.strap(x, y_from, y_to)


def draw_units(layout, name, groups):
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    fingers = finger_list(groups)
    children = nauta_ota.finger_cells(layout)
    children["dummy"] = children["finger_dummy"]
    if any(kind == "load" for kind, *_ in fingers):
        children["load"] = load_finger(layout)

    # drain nets on the two middle tracks, OUTN below OUTP as in the integrators
    first = next(group for group in groups if group[0] == "unit")
    tracks = {first[5]: TRACKS[1], first[4]: TRACKS[2]}

    # fingers, gate contacts and drain contacts
    gates, segments = [], {}
    for n, (kind, gate, drain, index, track) in enumerate(fingers):
        x = X0 + (n // 2) * UNIT_PITCH + (n % 2) * 2 * SOURCE_X
        pen.place(children[kind], x, 0, flip_x=n % 2 == 1)
        gates.append(x)
        if kind == "dummy":
            continue
        if kind == "finger":
            drain_x = x - DRAIN_X if n % 2 else x + DRAIN_X
            y = tracks[drain]
            pen.mcon_on_li(drain_x, y)
            if gate == drain:
                # gate and drain meet on li, because two mcons would sit too close
                gate_contact(pen, x, y, metal=False)
                pen.box("li", min(x, drain_x), y - CUT / 2, max(x, drain_x), y + CUT / 2)
                continue
        if gate in tracks:
            gate_contact(pen, x, tracks[gate])
            continue
        gate_contact(pen, x, track)
        segments.setdefault((index, track), (gate, []))[1].append(x)

    left = gates[0] + DIFF_LEFT
    right = gates[-1] - DIFF_LEFT
    for y in tracks.values():
        pen.box("met1", left, y - TRACK_HEIGHT / 2, right, y + TRACK_HEIGHT / 2)
    for (_, y), (net, xs) in segments.items():
        pen.box("met1", min(xs) - SEGMENT_REACH, y - TRACK_HEIGHT / 2, max(xs) + SEGMENT_REACH, y + TRACK_HEIGHT / 2)
    pen.box("npc", left, TRACKS[0] - 0.185, right, TRACKS[-1] + 0.185)

    # rails
    tap_strip(pen, left, right, PTAP[0], PTAP[1], "p")
    tap_strip(pen, left, right, NTAP[0], NTAP[1], "n")
    pen.box("nwell", left - 0.18, PDIFF_BOTTOM - 0.18, right + 0.18, NTAP[1] + 0.18)
    for y in (PTAP_Y, NTAP_Y):
        pen.box("met1", left, y - RAIL_HALF, right, y + RAIL_HALF)

    # buses across the full width, supplies outside the signal buses
    width = right + 0.18
    offsets = bus_offsets(groups)
    buses = {net: (AXIS + offset - BUS_HEIGHT / 2, AXIS + offset + BUS_HEIGHT / 2) for net, offset in offsets.items()}
    edge = LEVELS * BUS_PITCH + BUS_HEIGHT / 2 + BUS_GAP
    buses["VSS"] = (AXIS - edge - SUPPLY_HEIGHT, AXIS - edge)
    buses["VTUNE_F"] = (AXIS + edge, AXIS + edge + SUPPLY_HEIGHT)
    for net, (y1, y2) in buses.items():
        pen.box("met3", 0, y1, width, y2)
        pen.label(net, 0, y1, 1.0, y2)
    centre = {net: (y1 + y2) / 2 for net, (y1, y2) in buses.items()}

    # straps at the gates and in the gaps between diffusions
    gaps = [(gates[n] + gates[n + 1]) / 2 for n in range(1, len(gates) - 1, 2)]
    slots = Slots(pen, gates + gaps)

    # each gate segment once, as near its middle as is free
    for (_, y), (net, xs) in segments.items():
        middle = (min(xs) + max(xs)) / 2
        for x in sorted(xs, key=lambda x: abs(x - middle)):
            if slots.free(x, y, centre[net]):
                slots.take(x, y, centre[net])
                break
        else:
            raise ValueError(f"no strap place for {net} in {name}")

    # drain straps in mirrored places spread along the row, the P and N sides swapping at each step in
    places = slots.xs
    low, high = sorted(tracks, key=lambda net: offsets[net])
    counts = {low: 0, high: 0}
    for n in sorted(range(len(places) // 2), key=lambda n: (n % 3, n)):
        if min(counts.values()) >= DRAIN_STRAPS:
            break
        pair = (low, high) if sum(counts.values()) % 4 == 0 else (high, low)
        ends = (places[n], places[-1 - n])
        if all(slots.free(x, tracks[net], centre[net]) for x, net in zip(ends, pair)):
            for x, net in zip(ends, pair):
                slots.take(x, tracks[net], centre[net])
                counts[net] += 1
    if min(counts.values()) == 0:
        raise ValueError(f"no drain strap places in {name}")

    for x in places:
        if slots.free(x, PTAP_Y, centre["VSS"]):
            slots.take(x, PTAP_Y, centre["VSS"])
        if slots.free(x, NTAP_Y, centre["VTUNE_F"]):
            slots.take(x, NTAP_Y, centre["VTUNE_F"])

    # via pads merge into the buses, so that each port is one shape
    met3 = pen.layer["met3"]
    merged = db.Region(cell.shapes(met3))
    merged.merge()
    cell.shapes(met3).clear()
    cell.shapes(met3).insert(merged)

    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    return cell


def draw(layout):
    return draw_units(layout, "gm_unit", [("unit", 1, "INP", "INN", "OUTP", "OUTN")])


def main():
    parser = argparse.ArgumentParser(description="Draw gm_unit or one of the unit rows and write its GDS.")
    parser.add_argument("--row", choices=["gm_unit"] + list(ROWS), default="gm_unit")
    parser.add_argument("--out")
    args = parser.parse_args()
    out = args.out or f"build/gds/{args.row}.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    if args.row == "gm_unit":
        draw(layout)
    else:
        draw_units(layout, args.row, ROWS[args.row])
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
