import os

import klayout.db as db

# finger counts per side
MAIN = 20
SELF = 12
CROSS_Q = 0
CROSS_F = 15

# finger devices
FINGER_L = 0.35
FINGER_WN = 0.70
FINGER_WP = 1.75

# followers, sinks and hughes capacitors
FOLLOWER_W, FOLLOWER_L = 6.0, 0.5
SINK_W, SINK_L = 2.0, 1.0
HUGHES_W, HUGHES_L = 5.47, 4.0

# (gate, drain) of each inverter group
GROUPS = {
    "mainp": ("INP", "OUTN"), "mainn": ("INN", "OUTP"),
    "crossfp": ("OUTN", "OUTP"), "crossfn": ("OUTP", "OUTN"),
    "selfp": ("OUTP", "OUTP"), "selfn": ("OUTN", "OUTN"),
    "crossqp": ("OUTN", "OUTP"), "crossqn": ("OUTP", "OUTN"),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20), "hvntm": (125, 20),
    "lvid": (81, 60),
}

GRID = 0.005
CUT = 0.17
CUT_PITCH = 0.36


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def centred(start, stop, size=CUT, pitch=CUT_PITCH):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


class Pen:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, child, x, y, flip_x=False, flip_y=False):
        # flip_x mirrors left to right, flip_y mirrors top to bottom
        if flip_x:
            trans = db.DCplxTrans(1, 180, not flip_y, snap(x), snap(y))
        else:
            trans = db.DCplxTrans(1, 0, flip_y, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def label(self, text, x1, y1, x2, y2):
        self.box("met3_pin", x1, y1, x2, y2)
        self.cell.shapes(self.layer["met3_label"]).insert(db.DText(text, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    # contact stacks
    def mcon_on_li(self, x, y):
        self.square("mcon", x, y, CUT)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.20)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def strap(self, x, y_from, y_to):
        """met1 at y_from up or down to met3 at y_to, on met2."""
        self.via1(x, y_from)
        self.via2(x, y_to)
        if abs(y_to - y_from) > GRID:
            self.box("met2", x - 0.14, y_from, x + 0.14, y_to)


class Straps:
    """Vertical met2 straps, drawn in groups that move sideways together until they clear the ones already drawn."""

    def __init__(self, pen):
        self.pen = pen
        self.drawn = []

    def free(self, x, low, high):
        return all(abs(x - other) > 0.5 or low > top + 0.4 or high < bottom - 0.4 for other, bottom, top in self.drawn)

    def add(self, x, group, fixed=False):
        """group: (offset, y_from, y_to) of each strap."""
        for step in ([0] if fixed else [0, 1, -1, 2, -2, 3, -3]):
            shift = x + 0.5 * step
            if all(self.free(shift + dx, *sorted((y1, y2))) for dx, y1, y2 in group):
                break
        else:
            if not fixed:
                return
        for dx, y_from, y_to in group:
            self.drawn.append((shift + dx, *sorted((y_from, y_to))))
            self.pen.strap(shift + dx, y_from, y_to)


# finger geometry about its gate at x = 0, drain column left
GATE_HALF = FINGER_L / 2
SOURCE_X = snap(GATE_HALF + 0.06 + CUT / 2)
DRAIN_X = -snap(max(0.34, GATE_HALF + 0.14))
DIFF_LEFT = snap(DRAIN_X - CUT / 2 - 0.06)
DIFF_RIGHT = snap(SOURCE_X + CUT / 2 + 0.06)
UNIT_WIDTH = snap(2 * SOURCE_X - 2 * DIFF_LEFT)
UNIT_PITCH = snap(UNIT_WIDTH + 0.27)
IMPLANT_REACH = (UNIT_PITCH - UNIT_WIDTH) / 2

TRACK_PITCH = 0.40
TRACK_HEIGHT = 0.26
# the lowest track also sets the signal buses, which must clear the ground bus
TRACKS = [snap(max(FINGER_WN + 0.30, 1.14) + n * TRACK_PITCH) for n in range(4)]
PDIFF_BOTTOM = snap(TRACKS[-1] + CUT / 2 + 0.235)
PDIFF_TOP = snap(PDIFF_BOTTOM + FINGER_WP)
PTAP = (-0.61, -0.27)
NTAP = (snap(PDIFF_TOP + 0.27), snap(PDIFF_TOP + 0.61))
PTAP_Y = (PTAP[0] + PTAP[1]) / 2
NTAP_Y = (NTAP[0] + NTAP[1]) / 2
RAIL_HALF = 0.45


def gate_contact(pen, x, y, metal=True):
    pen.square("licon", x, y, CUT)
    pen.box("li", x - CUT / 2, y - CUT / 2 - 0.085, x + CUT / 2, y + CUT / 2 + 0.085)
    if metal:
        pen.mcon_on_li(x, y)


def draw_finger(pen, dummy, load=False):
    pen.box("diff", DIFF_LEFT, 0, DIFF_RIGHT, FINGER_WN)
    pen.box("diff", DIFF_LEFT, PDIFF_BOTTOM, DIFF_RIGHT, PDIFF_TOP)

    # implants reach halfway to the next unit, so neighbours merge
    left = DIFF_LEFT - IMPLANT_REACH
    right = SOURCE_X + 0.2
    middle = (PDIFF_BOTTOM + FINGER_WN) / 2
    pen.box("nsdm", left, PTAP[1] + 0.125, right, middle)
    pen.box("psdm", left, middle, right, NTAP[0] - 0.125)
    pen.box("lvtn", -GATE_HALF - 0.18, -0.18, GATE_HALF + 0.18, PDIFF_TOP + 0.18)

    low, high = {}, {}
    for name, bottom, top in (("n", 0, FINGER_WN), ("p", PDIFF_BOTTOM, PDIFF_TOP)):
        cuts = centred(bottom + 0.06, top - 0.06)
        for x in (DRAIN_X, SOURCE_X):
            for y in cuts:
                pen.square("licon", x, y, CUT)
        low[name], high[name] = cuts[0] - CUT / 2 - 0.08, cuts[-1] + CUT / 2 + 0.08

    # sources run to the rails
    pen.box("li", SOURCE_X - CUT / 2, PTAP[1] - 0.1, SOURCE_X + CUT / 2, high["n"])
    pen.box("li", SOURCE_X - CUT / 2, low["p"], SOURCE_X + CUT / 2, NTAP[0] + 0.1)

    if load:
        # a gate load: whole gate, each drain on its own rail
        pen.box("poly", -GATE_HALF, -0.13, GATE_HALF, PDIFF_TOP + 0.13)
        pen.box("li", DRAIN_X - CUT / 2, PTAP[1] - 0.1, DRAIN_X + CUT / 2, high["n"])
        pen.box("li", DRAIN_X - CUT / 2, low["p"], DRAIN_X + CUT / 2, NTAP[0] + 0.1)
        return
    if not dummy:
        pen.box("poly", -GATE_HALF, -0.13, GATE_HALF, PDIFF_TOP + 0.13)
        pen.box("li", DRAIN_X - CUT / 2, low["n"], DRAIN_X + CUT / 2, high["p"])
        return

    # dummy halves, each gate tied with its drain to its own rail
    lower, upper = TRACKS[0], TRACKS[-1]
    pen.box("poly", -GATE_HALF, -0.13, GATE_HALF, lower + 0.165)
    pen.box("poly", -GATE_HALF, upper - 0.165, GATE_HALF, PDIFF_TOP + 0.13)
    for y in (lower, upper):
        gate_contact(pen, 0, y, metal=False)
        pen.box("li", DRAIN_X - CUT / 2, y - CUT / 2, 0, y + CUT / 2)
    pen.box("li", DRAIN_X - CUT / 2, PTAP[1] - 0.1, DRAIN_X + CUT / 2, lower + CUT / 2)
    pen.box("li", DRAIN_X - CUT / 2, upper - CUT / 2, DRAIN_X + CUT / 2, NTAP[0] + 0.1)


def finger_cells(layout):
    cells = {}
    for name, dummy in (("finger", False), ("finger_dummy", True)):
        cell = layout.cell(name)
        if cell is None:
            cell = layout.create_cell(name)
            draw_finger(Pen(layout, cell), dummy)
        cells[name] = cell
    return cells


def interleave(first, second, count):
    order = []
    for n in range(count):
        order += [first, second] if n % 2 == 0 else [second, first]
    return order


def tap_strip(pen, left, right, bottom, top, kind, vertical=False):
    pen.box("tap", left, bottom, right, top)
    implant = "psdm" if kind == "p" else "nsdm"
    pen.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    pen.box("li", left, bottom, right, top)
    if vertical:
        cuts = [((left + right) / 2, y) for y in centred(bottom + 0.12, top - 0.12, pitch=0.48)]
    else:
        cuts = [(x, (bottom + top) / 2) for x in centred(left + 0.12, right - 0.12, pitch=0.48)]
    for x, y in cuts:
        pen.square("licon", x, y, CUT)
        pen.mcon_on_li(x, y)


def draw_row(layout, name, order, tracks, x0, ground_tap=True):
    """A row of fingers on one supply, dummies at both ends, rails and tracks in row coordinates."""
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    fingers = finger_cells(layout)
    order = ["dummy"] + order + ["dummy"]
    gates = []
    for n, group in enumerate(order):
        x = x0 + (n // 2) * UNIT_PITCH + (n % 2) * 2 * SOURCE_X
        child = fingers["finger_dummy" if group == "dummy" else "finger"]
        pen.place(child, x, 0, flip_x=n % 2 == 1)
        gates.append(x)
        if group == "dummy":
            continue
        gate_net, drain_net = GROUPS[group]
        drain_x = x - DRAIN_X if n % 2 else x + DRAIN_X
        y = tracks[drain_net]
        pen.mcon_on_li(drain_x, y)
        if gate_net == drain_net:
            # a diode-connected finger joins its gate to its drain on li, because two mcons would sit too close
            gate_contact(pen, x, y, metal=False)
            pen.box("li", min(x, drain_x), y - CUT / 2, max(x, drain_x), y + CUT / 2)
        else:
            gate_contact(pen, x, tracks[gate_net])

    left = gates[0] + DIFF_LEFT
    right = gates[-1] - DIFF_LEFT
    for y in tracks.values():
        pen.box("met1", left, y - TRACK_HEIGHT / 2, right, y + TRACK_HEIGHT / 2)
    pen.box("npc", left, TRACKS[0] - 0.185, right, TRACKS[-1] + 0.185)

    # rails
    if ground_tap:
        tap_strip(pen, left, right, PTAP[0], PTAP[1], "p")
    tap_strip(pen, left, right, NTAP[0], NTAP[1], "n")
    pen.box("nwell", left - 0.18, PDIFF_BOTTOM - 0.18, right + 0.18, NTAP[1] + 0.18)
    for y in (PTAP_Y, NTAP_Y):
        pen.box("met1", left, y - RAIL_HALF, right, y + RAIL_HALF)
    return cell, left, right


def mos(pen, cx, cy, w, l, kind, swap=False):
    """One finger, gate contact on top, in a guard ring. kind is plvt, nvt or n (nfet_01v8)."""
    thick = kind == "nvt"
    half_l = l / 2
    diff_x = half_l + 0.06 + CUT + 0.06
    pen.box("diff", cx - diff_x, cy - w / 2, cx + diff_x, cy + w / 2)
    implant = "psdm" if kind == "plvt" else "nsdm"
    pen.box(implant, cx - diff_x - 0.125, cy - w / 2 - 0.125, cx + diff_x + 0.125, cy + w / 2 + 0.125)

    gate_y = cy + w / 2 + (0.235 if kind == "plvt" else 0.19) + CUT / 2
    poly_top = gate_y + CUT / 2 + 0.08
    pen.box("poly", cx - half_l, cy - w / 2 - 0.13, cx + half_l, poly_top)
    gate_cuts = centred(cx - half_l + 0.05, cx + half_l - 0.05)
    for x in gate_cuts:
        pen.square("licon", x, gate_y, CUT)
        pen.mcon_on_li(x, gate_y)
    pen.box("npc", gate_cuts[0] - 0.185, gate_y - 0.185, gate_cuts[-1] + 0.185, gate_y + 0.185)
    pen.box("li", gate_cuts[0] - 0.165, gate_y - CUT / 2, gate_cuts[-1] + 0.165, gate_y + CUT / 2)
    pen.box("met1", gate_cuts[0] - 0.145, gate_y - 0.115, gate_cuts[-1] + 0.145, gate_y + 0.175)

    columns = [cx - half_l - 0.06 - CUT / 2, cx + half_l + 0.06 + CUT / 2]
    for x in columns:
        cuts = centred(cy - w / 2 + 0.06, cy + w / 2 - 0.06)
        for y in cuts:
            pen.square("licon", x, y, CUT)
            pen.mcon_on_li(x, y)
        pen.box("li", x - CUT / 2, min(cy - w / 2, cuts[0] - CUT / 2 - 0.08), x + CUT / 2, max(cy + w / 2, cuts[-1] + CUT / 2 + 0.08))
        pen.box("met1", x - 0.115, cy - w / 2, x + 0.115, cy + w / 2)

    if kind in ("plvt", "nvt"):
        pen.box("lvtn", cx - half_l - 0.18, cy - w / 2 - 0.18, cx + half_l + 0.18, cy + w / 2 + 0.18)

    # guard ring
    gap = 0.38 if thick else 0.34
    width = 0.29 if thick else 0.17
    inner = (cx - diff_x - gap, cy - w / 2 - 0.13 - 0.26 - (0.12 if thick else 0), cx + diff_x + gap, poly_top + (0.38 if thick else 0.26))
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    ring_implant = "nsdm" if kind == "plvt" else "psdm"
    sides = [
        (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
        (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
    ]
    for x1, y1, x2, y2 in sides:
        pen.box("tap", x1, y1, x2, y2)
        pen.box(ring_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    mid = [(outer[i] + inner[i]) / 2 for i in range(4)]
    li_sides = [
        (mid[0] - CUT / 2, mid[1] - CUT / 2, mid[0] + CUT / 2, mid[3] + CUT / 2),
        (mid[2] - CUT / 2, mid[1] - CUT / 2, mid[2] + CUT / 2, mid[3] + CUT / 2),
        (mid[0] - CUT / 2, mid[1] - CUT / 2, mid[2] + CUT / 2, mid[1] + CUT / 2),
        (mid[0] - CUT / 2, mid[3] - CUT / 2, mid[2] + CUT / 2, mid[3] + CUT / 2),
    ]
    for x1, y1, x2, y2 in li_sides:
        pen.box("li", x1, y1, x2, y2)
        pen.box("met1", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    for x in centred(mid[0] + 0.3, mid[2] - 0.3, pitch=0.5):
        for y in (mid[1], mid[3]):
            pen.square("licon", x, y, CUT)
            pen.mcon_on_li(x, y)
    for y in centred(mid[1] + 0.3, mid[3] - 0.3, pitch=0.5):
        for x in (mid[0], mid[2]):
            pen.square("licon", x, y, CUT)
            pen.mcon_on_li(x, y)

    if kind == "plvt":
        pen.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    if thick:
        pen.box("hvi", outer[0] - 0.185, outer[1] - 0.185, outer[2] + 0.185, outer[3] + 0.185)
        pen.box("lvid", cx - half_l - 0.1, cy - w / 2 - 0.1, cx + half_l + 0.1, cy + w / 2 + 0.1)
        pen.box("hvntm", cx - diff_x - 0.185, cy - w / 2 - 0.185, cx + diff_x + 0.185, cy + w / 2 + 0.185)

    source, drain = columns[::-1] if swap else columns
    return {"source": source, "drain": drain, "gate": gate_y, "ring": mid}


def draw(layout):
    if layout.has_cell("nauta_ota"):
        return layout.cell("nauta_ota")
    top = layout.create_cell("nauta_ota")
    pen = Pen(layout, top)
    x0 = 1.2

    # inverter rows, frequency supply above and q supply below, sharing the ground rail
    f_order = interleave("mainp", "mainn", MAIN) + interleave("crossfp", "crossfn", CROSS_F)
    q_order = interleave("selfp", "selfn", SELF) + interleave("crossqp", "crossqn", CROSS_Q)
    f_tracks = dict(zip(("INP", "OUTN", "OUTP", "INN"), TRACKS))
    q_tracks = {net: f_tracks[net] for net in ("OUTP", "OUTN")}
    row_f, f_left, f_right = draw_row(layout, "nauta_ota_row_f", f_order, f_tracks, x0)
    row_q, q_left, q_right = draw_row(layout, "nauta_ota_row_q", q_order, q_tracks, x0, ground_tap=False)
    pen.place(row_f, 0, 0)
    q_offset = 2 * PTAP_Y
    pen.place(row_q, 0, q_offset, flip_y=True)

    def q_y(y):
        return q_offset - y

    # followers, sinks and hughes capacitors, p half left, n half mirrored right
    follower_top = FOLLOWER_W / 2 + 0.19 + CUT + 0.08 + 0.38 + 0.29 + 0.185
    centre_y = PTAP[0] - 1.2 - follower_top
    hughes_half = HUGHES_L / 2 + 0.29 + 0.34 + 0.17 + 0.18
    follower_half = FOLLOWER_L / 2 + 0.29 + 0.38 + 0.29 + 0.185
    sink_half = SINK_L / 2 + 0.29 + 0.34 + 0.17
    hughes_dx = 0.65 + hughes_half
    follower_dx = hughes_dx + hughes_half + 1.0 + follower_half
    sink_dx = follower_dx + follower_half + 1.0 + sink_half
    middle = max((q_right + f_right) / 2, q_right + 2.6 + sink_dx + sink_half)
    half = {}
    for side, sign in (("p", -1), ("n", 1)):
        swap = sign > 0
        half[side] = {
            "sink": mos(pen, middle + sign * sink_dx, centre_y, SINK_W, SINK_L, "n", swap=swap),
            "follower": mos(pen, middle + sign * follower_dx, centre_y, FOLLOWER_W, FOLLOWER_L, "nvt", swap=swap),
            "hughes": mos(pen, middle + sign * hughes_dx, centre_y, HUGHES_W, HUGHES_L, "plvt", swap=swap),
        }

    # ports are met3 buses across the full width of the cell, each labelled (70/5 text and
    # 70/16 pin) at the left edge, x = 0. Met4 and met5 are left free for the resonator.
    width = max(f_right, middle + sink_dx + sink_half) + 1.0
    axis = (TRACKS[0] + TRACKS[-1]) / 2
    buses = {}
    # signal buses mirror about the track axis, p side below, and the supplies either side keep one gap
    for net, offset in (("INP", -1.2), ("OUTP", -0.4), ("OUTN", 0.4), ("INN", 1.2)):
        buses[net] = (axis + offset - 0.2, axis + offset + 0.2)
    gap = buses["INP"][0] - (PTAP_Y + 0.4)
    buses["VSS"] = (PTAP_Y - 0.5, PTAP_Y + 0.4)
    buses["VTUNE_F"] = (buses["INN"][1] + gap, NTAP_Y + 0.5)
    buses["VTUNE_Q"] = (q_y(NTAP_Y) - 0.5, q_y(NTAP_Y) + 0.5)
    nbias = min(centre_y - SINK_W / 2 - 0.2, buses["VTUNE_Q"][0] - 0.5)
    buses["NBIAS"] = (nbias - 0.2, nbias + 0.2)
    buses["VDD"] = (nbias - 1.9, nbias - 0.7)
    for net, (y1, y2) in buses.items():
        pen.box("met3", 0, y1, width, y2)
        pen.label(net, 0, y1, 1.0, y2)
    centre = {net: (y1 + y2) / 2 for net, (y1, y2) in buses.items()}

    straps = Straps(pen)
    for side, sign, gate_net, out_net in (("p", -1, "INP", "OUTP"), ("n", 1, "INN", "OUTN")):
        follower, sink, hughes = half[side]["follower"], half[side]["sink"], half[side]["hughes"]
        straps.add((follower["source"] + follower["drain"]) / 2, [(0, follower["gate"], centre[gate_net])], fixed=True)
        straps.add((hughes["source"] + hughes["drain"]) / 2, [(0, hughes["gate"], centre[out_net])], fixed=True)
        straps.add((sink["source"] + sink["drain"]) / 2, [(0, sink["gate"], centre["NBIAS"])], fixed=True)
        pen.strap(follower["drain"], centre["VDD"], centre["VDD"])
        for ring in (sink["ring"], follower["ring"]):
            straps.add((ring[0] + ring[2]) / 2 - sign * 0.6, [(0, ring[3], centre["VSS"])], fixed=True)

        # follower output node on met2
        y = centre_y
        nodes = [follower["source"], sink["drain"], hughes["ring"][0] if side == "p" else hughes["ring"][2]]
        for x in nodes:
            pen.via1(x, y)
        pen.box("met2", min(nodes) - 0.13, y - 0.16, max(nodes) + 0.13, y + 0.16)

        # sink source to its ring, hughes channel to its well ring
        ring = sink["ring"]
        edge = ring[0] if sink["source"] < sink["drain"] else ring[2]
        pen.box("li", min(edge, sink["source"]), centre_y - CUT / 2, max(edge, sink["source"]), centre_y + CUT / 2)
        ring = hughes["ring"]
        for column, edge in ((min(hughes["source"], hughes["drain"]), ring[0]), (max(hughes["source"], hughes["drain"]), ring[2])):
            pen.box("li", min(edge, column), centre_y - CUT / 2, max(edge, column), centre_y + CUT / 2)

    # q row tracks, then rails, then f row tracks
    for x in centred(q_left + 1.0, q_right - 1.0, pitch=UNIT_PITCH * 3):
        straps.add(x, [(-0.25, q_y(q_tracks["OUTP"]), centre["OUTP"]), (0.25, q_y(q_tracks["OUTN"]), centre["OUTN"])])
    for x in centred(f_left + 0.5, f_right - 0.5, pitch=2 * UNIT_PITCH):
        straps.add(x, [(0, PTAP_Y, centre["VSS"])])
        straps.add(x, [(0, NTAP_Y, centre["VTUNE_F"])])
    for x in centred(q_left + 0.5, q_right - 0.5, pitch=2 * UNIT_PITCH):
        straps.add(x, [(0, q_y(NTAP_Y), centre["VTUNE_Q"])])
    for x in centred(f_left + 1.0, f_right - 1.0, pitch=UNIT_PITCH * 3):
        straps.add(x, [(dx, f_tracks[net], centre[net]) for dx, net in ((-0.75, "INP"), (-0.25, "OUTP"), (0.25, "OUTN"), (0.75, "INN"))])
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/nauta_ota.gds")


if __name__ == "__main__":
    main()
