import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nauta_ota  # noqa: E402
from nauta_ota import CUT, centred, snap  # noqa: E402

# mim units, capm side in um
UNIT_SIDE = 29.5
UNIT_GAP = 2.0
# units a side for each bit, bit 0 first
BIT_UNITS = [1, 2, 4]

# series and ground switches of each bit, total width in um, and the finger they are cut into
SWITCH_WIDTH = [50.0, 100.0, 200.0]
SWITCH_L = 0.15
SWITCH_FINGER = 25.0
# pitch of the straps of one net along a band
STRAP_PITCH = 2.0
# the T buses and their met3 routes clear the lines on the axis
T_BUS_MIN = 2.6

# dc path of an inner node: two devices in series, gate on VDD
KEEPER_W = 0.42
KEEPER_L = 8.0

# met3 lines along the axis, from the top down
LINES = [("CT0", 1.6), ("CT1", 0.8), ("CT2", 0.0), ("VSS", -0.8), ("VDD", -1.6)]
LINE_WIDTH = 0.4

PLATE_SURROUND = 0.2
TOP_INSET = 0.2
CAP_VIA_MARGIN = 0.4
CAP_VIA_PITCH = 1.5
BRIDGE_WIDTH = 6.0
EXIT_WIDTH = 2.0
ROW_START = 1.0
# the exit bars stop short of the axis, so via4 can land on them anywhere from 1.7 to 5.1 um out
EXIT_REACH = 1.0

POLY_PITCH = 0.43
RING = 0.4

LAYERS = dict(nauta_ota.LAYERS, via3=(70, 44), met4=(71, 20), capm=(89, 44))


class Pen(nauta_ota.Pen):
    def __init__(self, layout, cell):
        self.cell = cell
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def stack(self, x, y):
        """via1 and via2 on one spot, met1 to met3."""
        self.via1(x, y)
        self.via2(x, y)

    def via3_array(self, x1, y1, x2, y2, pitch):
        via3_grid(self, x1, y1, x2, y2, pitch)


def via3_grid(pen, x1, y1, x2, y2, pitch):
    """A centred array of via3 over a box, on any pen with box()."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = int((x2 - x1 - 0.2) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 0.2) / pitch + 1e-6) + 1
    left = (x1 + x2) / 2 - ((columns - 1) * pitch + 0.2) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + 0.2) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            pen.box("via3", x, y, x + 0.2, y + 0.2)


def fingers(width, odd=False):
    """Finger count and finger width for a device of total width, the width on a 10 nm grid."""
    count = max(1, round(width / SWITCH_FINGER))
    if odd and count % 2 == 0:
        count += 1
    return count, round(round(width / count / 0.01) * 0.01, 2)


def slots(x, w, count):
    """count strap positions spread evenly over a band, symmetric about its centre."""
    pitch = round(w / count, 2)
    centre = x + w / 2
    return [snap(centre + (n - (count - 1) / 2) * pitch) for n in range(count)]


def band(pen, x, y_low, count, w, nets, spine):
    """Horizontal fingers on one diffusion, rows alternating nets[0], nets[1] from the bottom.

    The gates run left to the poly spine. Returns (y, net) of every row."""
    centres = [y_low + 0.06 + CUT / 2 + n * POLY_PITCH for n in range(count + 1)]
    y_high = centres[-1] + CUT / 2 + 0.06
    right = x + w
    pen.box("diff", x, y_low, right, y_high)
    pen.box("nsdm", x - 0.125, y_low - 0.125, right + 0.125, y_high + 0.125)

    cuts = centred(x + 0.06, right - 0.06)
    for row, cy in enumerate(centres):
        if row < count:
            gate = cy + CUT / 2 + 0.055
            pen.box("poly", spine, gate, right + 0.13, gate + SWITCH_L)
        for cx in cuts:
            pen.square("licon", cx, cy, CUT)
            pen.square("mcon", cx, cy, CUT)
        pen.box("li", cuts[0] - CUT / 2 - 0.08, cy - CUT / 2, cuts[-1] + CUT / 2 + 0.08, cy + CUT / 2)
        pen.box("met1", cuts[0] - CUT / 2 - 0.06, cy - 0.115, cuts[-1] + CUT / 2 + 0.06, cy + 0.115)
    return [(cy, nets[row % 2]) for row, cy in enumerate(centres)]


def strap(pen, x, ys, bus_y):
    """met2 strap from the rows at ys to a bus at bus_y, with via1 on every row."""
    for y in ys:
        pen.via1(x, y)
    ends = list(ys) + [bus_y]
    pen.box("met2", x - 0.14, min(ends) - 0.16, x + 0.14, max(ends) + 0.16)


def keeper(pen, x, y, sign, vdd_x):
    """Two series devices on one diffusion, inner node uncontacted. Returns the x of the contact on the inner node."""
    first = x + 0.06 + CUT / 2
    gate1 = first + CUT / 2 + 0.055
    gate2 = gate1 + KEEPER_L + 0.3
    last = gate2 + KEEPER_L + 0.055 + CUT / 2
    right = last + CUT / 2 + 0.06
    y_low, y_high = sorted((y, y + sign * KEEPER_W))
    pen.box("diff", x, y_low, right, y_high)
    pen.box("nsdm", x - 0.125, y_low - 0.125, right + 0.125, y_high + 0.125)

    # gates reach outward to their contacts, which join on met1 to the VDD bar
    pad = y + sign * (KEEPER_W + 0.35)
    for gate in (gate1, gate2):
        outer = pad + sign * (CUT / 2 + 0.08)
        inner = y - sign * 0.13
        pen.box("poly", gate, inner, gate + KEEPER_L, outer)
        for cx in centred(gate + 0.1, gate + KEEPER_L - 0.1, pitch=0.5):
            pen.square("licon", cx, pad, CUT)
            pen.square("mcon", cx, pad, CUT)
        pen.box("li", gate + 0.05, pad - CUT / 2, gate + KEEPER_L - 0.05, pad + CUT / 2)
        pen.box("npc", gate, pad - CUT / 2 - 0.1, gate + KEEPER_L, pad + CUT / 2 + 0.1)
    pen.box("met1", gate1 + 0.05, pad - 0.17, vdd_x, pad + 0.17)

    middle = y + sign * KEEPER_W / 2
    for cx in (first, last):
        pen.square("licon", cx, middle, CUT)
        pen.box("li", cx - CUT / 2, middle - CUT / 2 - 0.08, cx + CUT / 2, middle + CUT / 2 + 0.08)
    pen.square("mcon", first, middle, CUT)
    return first, last, right


def switch_block(pen, x, bit, width):
    """Series switch across the axis, a ground switch and a dc path either side, in one p+ ring.

    Returns the block's right edge, the x span and y of the T routes, and the outer edge of the ring."""
    series_count, series_w = fingers(width, odd=True)
    ground_count, ground_w = fingers(width)
    spine = x + RING + 0.5
    start = spine + 0.4 + 0.45

    series_h = series_count * POLY_PITCH + CUT + 0.12
    t_bus = max(series_h / 2 + 0.75, T_BUS_MIN)
    g_in = t_bus + 0.75
    g_out = g_in + ground_count * POLY_PITCH + CUT + 0.12
    dc_y = g_out + 0.65
    ring_in = dc_y + KEEPER_W + 0.35 + CUT / 2 + 0.08 + 0.45
    ring_out = ring_in + RING

    # bands: series about the axis, ground either side with VSS rows outermost
    series_rows = band(pen, start, -series_h / 2, series_count, series_w, ("TP", "TN"), spine)
    ground_rows = {}
    for sign, t_net in ((-1, "TP"), (1, "TN")):
        y_low = -g_out if sign < 0 else g_in
        ground_rows[sign] = band(pen, start, y_low, ground_count, ground_w, ("VSS", t_net), spine)
    right = max(start + series_w, start + ground_w, start + 2 * (0.06 + CUT + 0.055) + 2 * KEEPER_L + 0.3)
    vdd_x = right + 0.65
    ring_right = vdd_x + 0.75

    # T buses and straps on met2
    # The series band's P straps take every other slot and its N straps the rest, so the band turned
    # half a turn about its centre is itself with P and N swapped.
    series_slots = slots(start, series_w, 2 * max(1, round(series_w / STRAP_PITCH)))
    ground_slots = slots(start, ground_w, max(1, round(ground_w / STRAP_PITCH)))
    for sign, t_net, first in ((-1, "TP", 0), (1, "TN", 1)):
        bus_y = sign * t_bus
        pen.box("met2", start - 0.4, bus_y - 0.25, right, bus_y + 0.25)
        for sx in series_slots[first::2]:
            strap(pen, sx, [y for y, net in series_rows if net == t_net], bus_y)
        for sx in ground_slots:
            strap(pen, sx, [y for y, net in ground_rows[sign] if net == t_net], bus_y)

    # ground rows run on met1 into both sides of the ring
    for sign in (-1, 1):
        for y, net in ground_rows[sign]:
            if net == "VSS":
                pen.box("met1", x, y - 0.115, ring_right + RING, y + 0.115)

    # gate spine joins every finger, with its contact stack on the bit's line
    line_y = dict(LINES)["CT%d" % bit]
    pen.box("poly", spine, -g_out, spine + 0.4, g_out)
    contacts = centred(-(g_out - 0.1), g_out - 0.1, pitch=0.5)
    for cy in contacts:
        pen.square("licon", spine + 0.2, cy, CUT)
    pen.box("li", spine + 0.2 - CUT / 2, contacts[0] - CUT / 2 - 0.08, spine + 0.2 + CUT / 2, contacts[-1] + CUT / 2 + 0.08)
    pen.box("npc", spine - 0.1, contacts[0] - CUT / 2 - 0.1, spine + 0.5, contacts[-1] + CUT / 2 + 0.1)
    pen.square("mcon", spine + 0.2, line_y, CUT)
    pen.stack(spine + 0.2, line_y)

    # dc paths, inner end under the T route, outer end up to the outermost ground row
    route = (start - 0.4, start + 2.6)
    for sign in (-1, 1):
        ky = sign * dc_y
        inner, outer, _ = keeper(pen, start, ky, sign, vdd_x + 0.15)
        pen.via1(inner, ky + sign * KEEPER_W / 2)
        pen.via2(inner, ky + sign * KEEPER_W / 2)
        vss_y = ground_rows[sign][0 if sign < 0 else -1][0]
        pen.box("li", outer - CUT / 2, vss_y, outer + CUT / 2, ky + sign * KEEPER_W / 2)

        # T bus up to met3
        for cx in centred(route[0] + 0.4, route[1] - 0.4, size=0.33, pitch=0.8):
            pen.via2(cx, sign * t_bus)

    # VDD bar on met2, across the axis
    pad = dc_y + KEEPER_W + 0.35
    pen.box("met2", vdd_x, -pad - 0.17, vdd_x + 0.3, pad + 0.17)
    for sign in (-1, 1):
        pen.via1(vdd_x + 0.15, sign * pad)
    pen.via2(vdd_x + 0.15, dict(LINES)["VDD"])

    # p+ ring, tied to the ground line
    outer = (x, -ring_out, ring_right + RING, ring_out)
    inner = (x + RING, -ring_in, ring_right, ring_in)
    sides = [
        (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
        (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
    ]
    for x1, y1, x2, y2 in sides:
        pen.box("tap", x1, y1, x2, y2)
        pen.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        pen.box("li", x1, y1, x2, y2)
        pen.box("met1", x1, y1, x2, y2)
    for cx in centred(outer[0] + 0.3, outer[2] - 0.3, pitch=0.5):
        for cy in (-ring_out + RING / 2, ring_out - RING / 2):
            pen.square("licon", cx, cy, CUT)
            pen.square("mcon", cx, cy, CUT)
    for cy in centred(-ring_in + 0.3, ring_in - 0.3, pitch=0.5):
        for cx in (x + RING / 2, ring_right + RING / 2):
            pen.square("licon", cx, cy, CUT)
            pen.square("mcon", cx, cy, CUT)
    pen.stack(ring_right + RING / 2, dict(LINES)["VSS"])
    return ring_right + RING, route + (t_bus,), ring_out


def draw_unit(pen, x1, y1):
    x2, y2 = x1 + UNIT_SIDE, y1 + UNIT_SIDE
    pen.box("capm", x1, y1, x2, y2)
    pen.box("met4", x1 + TOP_INSET, y1 + TOP_INSET, x2 - TOP_INSET, y2 - TOP_INSET)
    margin = CAP_VIA_MARGIN
    pen.via3_array(x1 + margin, y1 + margin, x2 - margin, y2 - margin, CAP_VIA_PITCH)


def draw(layout):
    if layout.has_cell("cap_trim"):
        return layout.cell("cap_trim")
    cell = layout.create_cell("cap_trim")
    pen = Pen(layout, cell)
    plate = UNIT_SIDE + 2 * PLATE_SURROUND
    pitch = plate + UNIT_GAP
    x0 = ROW_START

    # switch blocks first, since they set how far out the plates start
    columns = []
    for bit in reversed(range(len(BIT_UNITS))):
        columns += [bit] * BIT_UNITS[bit]
    spans = {}
    for bit in range(len(BIT_UNITS)):
        where = [n for n, column in enumerate(columns) if column == bit]
        spans[bit] = (x0 + where[0] * pitch, x0 + where[-1] * pitch + plate)
    reach = 0
    routes = {}
    for bit, (left, right) in spans.items():
        # drawn once on a scratch layout to learn its width
        probe = db.Layout()
        width, _, ring_out = switch_block(Pen(probe, probe.create_cell("probe")), 0, bit, SWITCH_WIDTH[bit])
        block_x = snap((left + right - width) / 2)
        _, routes[bit], ring_out = switch_block(pen, block_x, bit, SWITCH_WIDTH[bit])
        reach = max(reach, ring_out)
    edge = snap(reach + 1.5)

    # units, P below the axis and N mirrored above
    row_right = x0 + len(columns) * pitch - UNIT_GAP
    exit_x = row_right + 1.5
    width = exit_x + EXIT_WIDTH + 1.0
    for sign in (-1, 1):
        near, far = sign * edge, sign * (edge + plate)
        middle = (near + far) / 2
        for bit, (left, right) in spans.items():
            pen.box("met3", left, near, right, far)
            route = routes[bit]
            t_bus = sign * route[2]
            pen.box("met3", route[0], t_bus - sign * 0.165, route[1], near)
        for n in range(len(columns)):
            left = x0 + n * pitch + PLATE_SURROUND
            draw_unit(pen, left, min(near, far) + PLATE_SURROUND)
            if n:
                pen.box("met4", left - UNIT_GAP - 2 * PLATE_SURROUND - TOP_INSET - 0.1, middle - BRIDGE_WIDTH / 2,
                        left + TOP_INSET + 0.1, middle + BRIDGE_WIDTH / 2)
        pen.box("met4", row_right - PLATE_SURROUND - TOP_INSET - 0.1, middle - BRIDGE_WIDTH / 2, exit_x + EXIT_WIDTH, middle + BRIDGE_WIDTH / 2)
        pen.box("met4", exit_x, sign * EXIT_REACH, exit_x + EXIT_WIDTH, middle)

    for name, y in LINES:
        pen.box("met3", 0, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)
    return cell


def exits(cell):
    """x of the exit bars' centre, in the bank's own coordinates."""
    plate = UNIT_SIDE + 2 * PLATE_SURROUND
    row_right = ROW_START + sum(BIT_UNITS) * (plate + UNIT_GAP) - UNIT_GAP
    return {"bar": row_right + 1.5 + EXIT_WIDTH / 2}
