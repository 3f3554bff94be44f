import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cap_trim  # noqa: E402
import nauta_ota  # noqa: E402
from nauta_ota import CUT, centred, snap  # noqa: E402

# sense resistors, 650 um of 0.35 um poly a side in straight segments
SENSE_W = 0.35
SENSE_SEGMENTS = 26
SENSE_LENGTH = 25.0

HOLD_SIDE = 31.6
MID_SIDE = 7.1

# res_high_po heads, from the kit's device generator
HEAD = 2.08
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_PITCH = 0.71
RES_SPACE = 0.48
RING_GAP = 0.5
RING_WIDTH = 0.17

# device column, centre line at x = 0
PAIR_PITCH = 3.6
OUTER_PAIR = 5.4
SINK_X = 2.4
BUS_STEP = 2.0

# hold plates start this far either side of the centre line
HOLD_INNER = 6.0

PAD_HEIGHT = 1.6
PLATE_CLEARANCE = 1.3
# met3 that touches no bottom plate keeps 1.2 um from capm grown by 0.14 um (capm.2b_a)
CAPM_CLEARANCE = 1.34

LAYERS = dict(cap_trim.LAYERS, rpm=(86, 20), polyres=(66, 13))


class Pen(cap_trim.Pen):
    def __init__(self, layout, cell):
        self.cell = cell
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def segment(pen, x1, x2, y, w):
    """One straight res_high_po segment along x, its body from x1 to x2, a contact head beyond each end."""
    half = w / 2
    pen.box("poly", x1 - HEAD, y - half, x2 + HEAD, y + half)
    pen.box("polyres", x1, y - half, x2, y + half)
    slots = centred(y - half + 0.08, y + half - 0.08, size=SLOT, pitch=SLOT_PITCH)
    for start, stop in ((x1 - SLOT_LENGTH, x1), (x2, x2 + SLOT_LENGTH)):
        for sy in slots:
            pen.box("licon", start, sy - SLOT / 2, stop, sy + SLOT / 2)
    for start, stop in ((x1 - HEAD, x1 + 0.08), (x2 - 0.08, x2 + HEAD)):
        pen.box("li", start, y - half, stop, y + half)


def ring(pen, x1, y1, x2, y2):
    """p+ tap ring to VSS on li and met1, inner edges on the box given. Returns its outer box."""
    outer = (x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH)
    sides = [
        (outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
        (outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
    ]
    for sx1, sy1, sx2, sy2 in sides:
        pen.box("tap", sx1, sy1, sx2, sy2)
        pen.box("psdm", sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        pen.box("li", sx1, sy1, sx2, sy2)
        pen.box("met1", sx1 - 0.03, sy1 - 0.03, sx2 + 0.03, sy2 + 0.03)
    mid = (x1 - RING_WIDTH / 2, y1 - RING_WIDTH / 2, x2 + RING_WIDTH / 2, y2 + RING_WIDTH / 2)
    for x in centred(mid[0] + 0.3, mid[2] - 0.3, pitch=0.5):
        for y in (mid[1], mid[3]):
            pen.square("licon", x, y, CUT)
            pen.square("mcon", x, y, CUT)
    for y in centred(mid[1] + 0.3, mid[3] - 0.3, pitch=0.5):
        for x in (mid[0], mid[2]):
            pen.square("licon", x, y, CUT)
            pen.square("mcon", x, y, CUT)
    return outer


def resistor(pen, x, y, w, length, count, first="right", step=1):
    """count segments in series, stacked from y by step pitches, joined on li at alternate ends, in a ring.

    The first segment's free end is on the side named by first. Returns the (x, y) of the metal
    contact on each end's head, first then last, and the ring's outer box."""
    pitch = w + RES_SPACE
    rows = [y + step * n * pitch for n in range(count)]
    body = (x, x + length)
    heads = {"left": (x - HEAD, x + 0.08), "right": (x + length - 0.08, x + length + HEAD)}
    for row in rows:
        segment(pen, body[0], body[1], row, w)

    other = "left" if first == "right" else "right"
    for n in range(count - 1):
        start, stop = heads[other if n % 2 == 0 else first]
        low, high = sorted((rows[n], rows[n + 1]))
        pen.box("li", start, low - w / 2, stop, high + w / 2)

    ends = []
    for side, row in ((first, rows[0]), (other if count % 2 else first, rows[-1])):
        start, stop = heads[side]
        for cx in centred(start + 0.08, stop - 0.08, pitch=0.36):
            pen.square("mcon", cx, row, CUT)
        pen.box("met1", start + 0.025, row - max(0.13, w / 2 - 0.05), stop - 0.025, row + max(0.13, w / 2 - 0.05))
        ends.append(((start + stop) / 2, row))

    left, right = x - HEAD, x + length + HEAD
    bottom, top = min(rows) - w / 2, max(rows) + w / 2
    pen.box("npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    grow = max(0.2, (1.27 - (top - bottom)) / 2)
    pen.box("rpm", left - 0.2, bottom - grow, right + 0.2, top + grow)
    outer = ring(pen, left - RING_GAP, bottom - RING_GAP, right + RING_GAP, top + RING_GAP)
    # one implant over the resistor and its ring, since separate ones would sit too close
    pen.box("psdm", outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    return ends, outer


def mim(pen, x1, y1, side):
    """cap_mim_m3_1 with its capm's lower left corner at (x1, y1): met3 bottom plate, via3 array, met4 top plate."""
    x2, y2 = x1 + side, y1 + side
    surround, inset, margin = cap_trim.PLATE_SURROUND, cap_trim.TOP_INSET, cap_trim.CAP_VIA_MARGIN
    pen.box("capm", x1, y1, x2, y2)
    pen.box("met3", x1 - surround, y1 - surround, x2 + surround, y2 + surround)
    pen.box("met4", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    pen.via3_array(x1 + margin, y1 + margin, x2 - margin, y2 - margin, cap_trim.CAP_VIA_PITCH)
    return (x1 - surround, y1 - surround, x2 + surround, y2 + surround)


def draw(layout):
    if layout.has_cell("rectifier"):
        return layout.cell("rectifier")
    cell = layout.create_cell("rectifier")
    pen = Pen(layout, cell)

    # heights, from the port pads up
    plate_bottom = PAD_HEIGHT + PLATE_CLEARANCE
    plate_top = plate_bottom + HOLD_SIDE + 2 * cap_trim.PLATE_SURROUND
    bar = (plate_top, plate_top + 1.1)
    sense_bottom = bar[1] + RING_WIDTH + RING_GAP + SENSE_W / 2
    sense_top = sense_bottom + (SENSE_SEGMENTS - 1) * (SENSE_W + RES_SPACE)
    mid_y = snap(sense_bottom)
    mid_capm_bottom = mid_y + 0.45 + CAPM_CLEARANCE + 0.1
    cy = snap(mid_capm_bottom + MID_SIDE + CAPM_CLEARANCE + 0.3 + BUS_STEP + 0.1)
    buses = {"DETP": cy - BUS_STEP, "VDD": cy, "DETN": cy + BUS_STEP}
    ports = {}

    # sense resistors, their inner heads on INP and MID
    inner_ring = OUTER_PAIR + 2.2
    span = SENSE_LENGTH + 2 * HEAD + 2 * (RING_GAP + RING_WIDTH)
    heads = {}
    rings = {}
    for side, sign in (("p", -1), ("n", 1)):
        if sign < 0:
            x = -inner_ring - span + RING_WIDTH + RING_GAP + HEAD
            first = "right"
        else:
            x = inner_ring + RING_WIDTH + RING_GAP + HEAD
            first = "left"
        ends, outer = resistor(pen, x, sense_top, SENSE_W, SENSE_LENGTH, SENSE_SEGMENTS, first=first, step=-1)
        heads[side] = {"IN": ends[0], "MID": ends[1]}
        rings[side] = outer
    top = rings["p"][3] + 0.125

    # rectifying pair outside, reference pair inside, sources inward
    devices = {}
    for side, sign in (("p", -1), ("n", 1)):
        devices["pair" + side] = nauta_ota.mos(pen, sign * OUTER_PAIR, cy, nauta_ota.FOLLOWER_W, nauta_ota.FOLLOWER_L, "nvt", swap=sign < 0)
        devices["ref" + side] = nauta_ota.mos(pen, sign * (OUTER_PAIR - PAIR_PITCH), cy, nauta_ota.FOLLOWER_W, nauta_ota.FOLLOWER_L, "nvt", swap=sign < 0)

    # met3 buses across the column
    pair_source = abs(devices["pairp"]["source"])
    pair_drain = abs(devices["pairp"]["drain"])
    bus_half = 0.3
    spans = {"DETP": (-pair_source, pair_source), "VDD": (-pair_drain, pair_drain), "DETN": (-PAIR_PITCH, PAIR_PITCH)}
    for net, (x1, x2) in spans.items():
        pen.box("met3", x1 - 0.165, buses[net] - bus_half, x2 + 0.165, buses[net] + bus_half)
    for name, device in devices.items():
        source_net = "DETP" if name.startswith("pair") else "DETN"
        pen.strap(device["source"], buses[source_net], buses[source_net])
        pen.strap(device["drain"], buses["VDD"], buses["VDD"])

    # rings joined on met1 into the resistor rings
    ring_x = {name: device["ring"] for name, device in devices.items()}
    for sign, outer, pair, ref in ((-1, rings["p"], ring_x["pairp"], ring_x["refp"]), (1, rings["n"], ring_x["pairn"], ring_x["refn"])):
        inner_edge = outer[2] if sign < 0 else outer[0]
        pair_far, pair_near = (pair[0], pair[2]) if sign < 0 else (pair[2], pair[0])
        ref_far = ref[0] if sign < 0 else ref[2]
        pen.box("met1", inner_edge, cy - 0.3, pair_far, cy + 0.3)
        pen.box("met1", pair_near, cy - 0.3, ref_far, cy + 0.3)
    pen.box("met1", ring_x["refp"][2], cy - 0.3, ring_x["refn"][0], cy + 0.3)

    # mid capacitor below the column, its top plate down to a tab on the MID line
    plate = mim(pen, -MID_SIDE / 2, mid_capm_bottom, MID_SIDE)
    tab = (-0.8, mid_y - 0.45, 0.8, mid_y + 0.45)
    pen.box("met3", *tab)
    pen.via3_array(-0.7, tab[1] + 0.15, -0.1, tab[3] - 0.15, 0.4)
    pen.box("met4", -0.8, tab[1], 0.0, plate[1] + 0.6)
    pen.stack(0.4, mid_y)
    for sign in (-1, 1):
        x_edge = sign * (MID_SIDE / 2 + cap_trim.PLATE_SURROUND)
        pen.box("met3", x_edge, bar[0], x_edge - sign * 1.0, plate[1])

    # MID line on met1, reached from the heads on met2 across the rings
    line_end = inner_ring - 0.6
    pen.box("met1", -line_end - 0.16, mid_y - 0.13, line_end + 0.16, mid_y + 0.13)
    for side, sign in (("p", -1), ("n", 1)):
        hx, hy = heads[side]["MID"]
        pen.via1(hx, hy)
        pen.via1(sign * line_end, mid_y)
        pen.box("met2", min(hx, sign * line_end) - 0.13, mid_y - 0.14, max(hx, sign * line_end) + 0.13, mid_y + 0.14)
        ref = devices["ref" + side]
        gate_x = (ref["source"] + ref["drain"]) / 2
        pen.via1(gate_x, ref["gate"])
        pen.via1(gate_x, mid_y)
        pen.box("met2", gate_x - 0.1, mid_y, gate_x + 0.1, ref["gate"])

    # inputs: gate strap up to the port on the top edge, branch to the head
    for side, sign, net in (("p", -1, "INP"), ("n", 1, "INN")):
        pair = devices["pair" + side]
        gate_x = (pair["source"] + pair["drain"]) / 2
        pad = (gate_x - 0.7, top - PAD_HEIGHT, gate_x + 0.7, top)
        pen.box("met3", *pad)
        pen.strap(gate_x, pair["gate"], (pad[1] + pad[3]) / 2)
        hx, hy = heads[side]["IN"]
        pen.via1(hx, hy)
        pen.box("met2", min(hx, gate_x) - 0.13, hy - 0.14, max(hx, gate_x) + 0.13, hy + 0.14)
        ports[net] = pad

    # hold capacitors beside the sinks, plates joined by the VSS bar
    hold = {}
    for side, sign in (("p", -1), ("n", 1)):
        inner = HOLD_INNER + cap_trim.PLATE_SURROUND
        x1 = -inner - HOLD_SIDE if sign < 0 else inner
        hold[side] = mim(pen, x1, plate_bottom + cap_trim.PLATE_SURROUND, HOLD_SIDE)
    pen.box("met3", hold["p"][0], bar[0], hold["n"][2], bar[1])

    # sinks in the gap, gates on an NBIAS line, rings up to the bar
    sink_y = bar[0] - 0.3 - 0.4 - 1.275 - 0.2
    sinks = {}
    for side, sign in (("p", -1), ("n", 1)):
        sink = nauta_ota.mos(pen, sign * SINK_X, sink_y, nauta_ota.SINK_W, nauta_ota.SINK_L, "n", swap=sign < 0)
        sinks[side] = sink
        edge = sink["ring"][2] if sign < 0 else sink["ring"][0]
        pen.box("li", min(edge, sink["source"]), sink_y - CUT / 2, max(edge, sink["source"]), sink_y + CUT / 2)
        pen.strap(sign * SINK_X, sink["gate"], sink["gate"])
        pen.strap(sign * (SINK_X + 0.55), sink["ring"][3], (bar[0] + bar[1]) / 2)
    nbias_y = sinks["p"]["gate"]
    pen.box("met3", -SINK_X - 0.165, nbias_y - 0.2, SINK_X + 0.165, nbias_y + 0.2)

    # resistor rings down to the bar
    for side in ("p", "n"):
        outer = rings[side]
        for x in centred(outer[0] + 1.0, outer[2] - 1.0, size=0.3, pitch=4.0):
            pen.strap(x, outer[1] + RING_WIDTH / 2, (bar[0] + bar[1]) / 2)

    # bottom pads
    pads = {
        "DETP": (-8.4, 0, -3.2, PAD_HEIGHT), "DETN": (3.2, 0, 8.4, PAD_HEIGHT),
        "NBIAS": (-2.2, 0, -0.3, PAD_HEIGHT), "VDD": (0.3, 0, 2.4, PAD_HEIGHT),
    }
    for net, box in pads.items():
        pen.box("met3", *box)
    ports.update(pads)
    ports["VSS"] = (hold["p"][0], 0, hold["p"][0] + 4.0, hold["p"][1])
    pen.box("met3", *ports["VSS"])

    # verticals on met2 from the column to the pads
    pad_y = PAD_HEIGHT / 2
    drops = {"DETP": (-PAIR_PITCH, buses["DETP"]), "DETN": (PAIR_PITCH, buses["DETN"]), "VDD": (0.9, buses["VDD"]), "NBIAS": (-1.2, nbias_y)}
    for net, (x, y) in drops.items():
        pen.via2(x, y)
        pen.via2(x, pad_y)
        pen.box("met2", x - 0.15, pad_y, x + 0.15, y)
    for side, sign in (("p", -1), ("n", 1)):
        drain = sinks[side]["drain"]
        pen.via1(drain, sink_y)
        pen.box("met2", min(drain, sign * PAIR_PITCH), sink_y - 0.14, max(drain, sign * PAIR_PITCH), sink_y + 0.14)

    # hold top plates down to their pads on met4
    for side, sign in (("p", -1), ("n", 1)):
        near = sign * (HOLD_INNER + cap_trim.PLATE_SURROUND + cap_trim.TOP_INSET)
        far = near + sign * 1.6
        pen.box("met4", near, 0.2, far, hold[side][1] + 0.6)
        pen.via3_array(near + sign * 0.1, 0.3, far - sign * 0.1, PAD_HEIGHT - 0.3, 0.4)

    # labels away from the met4 landings, then the origin to the lower left corner
    label_boxes = dict(ports)
    label_boxes["DETP"] = (-5.9, 0, -4.1, PAD_HEIGHT)
    label_boxes["DETN"] = (4.1, 0, 5.9, PAD_HEIGHT)
    for net, box in label_boxes.items():
        pen.label(net, *box)
    box = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw the level detector and write its GDS.")
    parser.add_argument("--out", default="build/gds/rectifier.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
