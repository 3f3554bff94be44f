import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cap_trim  # noqa: E402
import nauta_ota  # noqa: E402

# fixed node capacitor halves, capm side in um
MIM_SIDE = 30.0

LAYERS = {
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "met3_label": (70, 5), "met3_pin": (70, 16), "met5_label": (72, 5), "met5_pin": (72, 16),
}
PIN_LAYERS = [(69, 5, 69, 20), (70, 5, 70, 20)]

SUPPLIES = ["VTUNE_F", "VTUNE_Q", "VDD", "NBIAS", "VSS"]
# supplies that the trim banks share with the integrators
BANK_SUPPLIES = ["VDD", "VSS"]

# where each node meets the integrators: its strap crosses one bus, a stub reaches the other.
# The return integrator takes X2 crossed, which is the loop's inversion.
STRAP_TAPS = {"X1P": ("fwd", "INP"), "X1N": ("fwd", "INN"), "X2P": ("ret", "INN"), "X2N": ("ret", "INP")}
STUB_TAPS = {"X1P": ("ret", "OUTP"), "X1N": ("ret", "OUTN"), "X2P": ("fwd", "OUTP"), "X2N": ("fwd", "OUTN")}

# met5 tracks, from the signal axis of the integrators
TRACKS = {"X1P": -5.1, "X2P": -1.7, "X2N": 1.7, "X1N": 5.1}
# met5 code lines under the tracks, carrying the code from one bank to the other
CODE_TRACKS = {"CT2": -8.3, "CT1": -11.5, "CT0": -14.7}

# trim banks beside the integrators, on their signal axis, and the jogs in the gap between
BANK_GAP = 10.5
JOGS = {"VDD": 1.0, "VSS": 2.5, "CT0": 4.5, "CT1": 6.5, "CT2": 8.5}
JOG_WIDTH = 0.6

OTA_GAP = 2.0
PLATE_SURROUND = 0.2
TOP_INSET = 0.2
CAP_VIA_MARGIN = 0.4
CAP_VIA_PITCH = 1.5
TAB_LENGTH = 2.5
TAB_WIDTH = 2.6
STRAP_WIDTH = 2.0
STRAP_OFFSET = 8.0
STUB_OFFSET = 12.0
STUB_PITCH = 2.5
STUB_WIDTH = 1.2
TRACK_WIDTH = 1.6
# keeps the lower halves clear of the lowest code line
CAP_CLEARANCE = 3.8
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_even(value):
    """A centre on a 10 nm grid, so that symmetric shapes around it stay on the 5 nm grid."""
    return round(round(value / (2 * GRID)) * 2 * GRID, 3)


class Pen:
    def __init__(self, cell):
        self.cell = cell
        layout = cell.layout()
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer[layer]).insert(db.DBox(x1, y1, x2, y2))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layer[layer]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def via3_array(self, x1, y1, x2, y2, pitch):
        cap_trim.via3_grid(self, x1, y1, x2, y2, pitch)

    def via4(self, x, y):
        self.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.box("met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)

    def bus_tap(self, x, y):
        """Two via3 side by side on a 0.4 um met3 bus."""
        for dx in (-0.2, 0.2):
            self.box("via3", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)


def pins(cell):
    """{name: DBox} of every labelled port, the metal shape under its label."""
    layout = cell.layout()
    found = {}
    for text_layer, text_type, metal_layer, metal_type in PIN_LAYERS:
        texts, metal = layout.find_layer(text_layer, text_type), layout.find_layer(metal_layer, metal_type)
        if texts is None or metal is None:
            continue
        shapes = [shape.dbbox() for shape in cell.shapes(metal).each()]
        for shape in cell.shapes(texts).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                under = [box for box in shapes if box.contains(point)]
                if not under:
                    raise ValueError(f"the label {shape.text_string} of {cell.name} lies on no metal")
                found[shape.text_string] = under[0]
    return found


def on_bus(bus, x):
    """The y of a via3 tap at x on a met3 bus, which must reach past the tap."""
    if not (bus.left + 0.5 <= x <= bus.right - 0.5 and bus.height() >= 0.38):
        raise ValueError(f"no room for a via3 tap at x = {x} on the bus {bus}")
    return bus.center().y


def draw_half(pen, cx, y1):
    """One cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""
    x1, x2, y2 = cx - MIM_SIDE / 2, cx + MIM_SIDE / 2, y1 + MIM_SIDE
    pen.box("capm", x1, y1, x2, y2)
    pen.box("met3", x1 - PLATE_SURROUND, y1 - PLATE_SURROUND, x2 + PLATE_SURROUND, y2 + PLATE_SURROUND)
    pen.box("met4", x1 + TOP_INSET, y1 + TOP_INSET, x2 - TOP_INSET, y2 - TOP_INSET)
    margin = CAP_VIA_MARGIN
    pen.via3_array(x1 + margin, y1 + margin, x2 - margin, y2 - margin, CAP_VIA_PITCH)


def draw_pair(pen, cx, upper, lower, p_x, n_x):
    """Antiparallel halves above and below the integrators.

    The upper half has its top plate on P and the lower one on N. Each node's strap runs from
    its top plate across the integrators to a tab of the other half's bottom plate, so both
    nodes carry one bottom plate and one strap of the same length."""
    draw_half(pen, cx, upper)
    draw_half(pen, cx, lower - MIM_SIDE)
    for x, start, tab_edge, sign in ((p_x, upper + 1.0, lower, 1), (n_x, lower - 1.0, upper, -1)):
        tab_end = tab_edge + sign * TAB_LENGTH
        pen.box("met3", x - TAB_WIDTH / 2, tab_edge, x + TAB_WIDTH / 2, tab_end)
        pen.via3_array(x - STRAP_WIDTH / 2 + 0.1, tab_edge + sign * 0.7, x + STRAP_WIDTH / 2 - 0.1, tab_end - sign * 0.15, 0.4)
        pen.box("met4", x - STRAP_WIDTH / 2, start, x + STRAP_WIDTH / 2, tab_edge + sign * 0.55)


def draw_gap(pen, side, bus, axis, edge):
    """Lines of one bank to the integrators' buses and to the code lines, in the gap at edge.

    side is +1 for the gap left of the integrators and -1 for the one on the right."""
    lines = dict(cap_trim.LINES)
    half = JOG_WIDTH / 2
    ends = {}
    for name, offset in JOGS.items():
        x = edge - side * (BANK_GAP - offset)
        y = axis + lines[name]
        pen.box("met3", edge - side * BANK_GAP, y - cap_trim.LINE_WIDTH / 2, x + side * half, y + cap_trim.LINE_WIDTH / 2)
        ends[name] = x

    # supplies step down on met3 to the buses of the same name
    for name in BANK_SUPPLIES:
        x, target = ends[name], bus[name]
        pen.box("met3", x - half, target.bottom, x + half, axis + lines[name] + cap_trim.LINE_WIDTH / 2)
        pen.box("met3", x - side * half, target.bottom, edge, target.top)

    # code bits drop on met4 to their met5 lines
    for name in CODE_TRACKS:
        x, top, bottom = ends[name], axis + lines[name], axis + CODE_TRACKS[name]
        pen.bus_tap(x, top)
        pen.box("met3", x - 0.4, top - cap_trim.LINE_WIDTH / 2, x + 0.4, top + cap_trim.LINE_WIDTH / 2)
        pen.box("met4", x - half, bottom, x + half, top + 0.2)
        pen.box("met4", x - 0.4, top - 0.2, x + 0.4, top + 0.2)
        pen.via4(x, bottom)
    return ends


def draw(layout):
    top = layout.create_cell("resonator")
    pen = Pen(top)
    ota = nauta_ota.draw(layout)
    bank = cap_trim.draw(layout)
    ports = pins(ota)
    box = ota.dbbox()
    width = box.right

    # integrators, mirror images side by side
    fwd = db.DCplxTrans(1, 0, False, 0, 0)
    ret = db.DCplxTrans(1, 180, True, 2 * width + OTA_GAP, 0)
    for trans in (fwd, ret):
        top.insert(db.DCellInstArray(ota.cell_index(), trans))
    place = {"fwd": fwd, "ret": ret}
    bus = {(side, name): trans * pin for side, trans in place.items() for name, pin in ports.items()}
    centre = {"fwd": snap_even(width / 2), "ret": snap_even(1.5 * width + OTA_GAP)}
    total = 2 * width + OTA_GAP

    # supply buses joined across the gap, integrator-only ports at the left edge of xfwd
    for name in SUPPLIES:
        left, right = bus["fwd", name], bus["ret", name]
        pen.box("met3", left.right - 0.5, left.bottom, right.left + 0.5, left.top)
        if name not in BANK_SUPPLIES:
            pin = ports[name]
            pen.box("met3_pin", pin.left, pin.bottom, pin.left + 1.0, pin.top)
            pen.text("met3_label", name, pin.left + 0.5, pin.center().y)

    # node capacitor pairs: X1 over the forward integrator, X2 mirrored over the return one
    axis = snap_even((ports["OUTP"].center().y + ports["OUTN"].center().y) / 2)
    upper = snap(box.top + CAP_CLEARANCE)
    lower = snap(box.bottom - CAP_CLEARANCE)
    straps = {
        "X1P": centre["fwd"] - STRAP_OFFSET, "X1N": centre["fwd"] + STRAP_OFFSET,
        "X2P": centre["ret"] + STRAP_OFFSET, "X2N": centre["ret"] - STRAP_OFFSET,
    }
    draw_pair(pen, centre["fwd"], upper, lower, straps["X1P"], straps["X1N"])
    draw_pair(pen, centre["ret"], upper, lower, straps["X2P"], straps["X2N"])

    # stubs from each node's track down to the output bus of the other integrator
    stubs = {
        "X2P": centre["fwd"] + STUB_OFFSET, "X2N": centre["fwd"] + STUB_OFFSET + STUB_PITCH,
        "X1P": centre["ret"] - STUB_OFFSET, "X1N": centre["ret"] - STUB_OFFSET - STUB_PITCH,
    }
    for name, x in straps.items():
        side, target = STRAP_TAPS[name]
        pen.bus_tap(x, on_bus(bus[side, target], x))
        pen.via4(x, axis + TRACKS[name])
    for name, x in stubs.items():
        side, target = STUB_TAPS[name]
        y_bus, y_track = on_bus(bus[side, target], x), axis + TRACKS[name]
        pen.bus_tap(x, y_bus)
        pen.via4(x, y_track)
        reach = 0.25 if y_bus > y_track else -0.25
        pen.box("met4", x - STUB_WIDTH / 2, y_track, x + STUB_WIDTH / 2, y_bus + reach)

    # trim banks, X1's left of xfwd and X2's mirrored right of xret, P below the axis in both
    bank_width = bank.dbbox().right
    bar = cap_trim.exits(bank)["bar"]
    left_bank = -BANK_GAP - bank_width
    right_bank = total + BANK_GAP + bank_width
    top.insert(db.DCellInstArray(bank.cell_index(), db.DCplxTrans(1, 0, False, left_bank, axis)))
    top.insert(db.DCellInstArray(bank.cell_index(), db.DCplxTrans(1, 180, True, right_bank, axis)))
    bars = {"X1": left_bank + bar, "X2": right_bank - bar}

    supply = {name: bus["fwd", name] for name in BANK_SUPPLIES}
    ends = draw_gap(pen, 1, supply, axis, 0)
    right_supply = {name: bus["ret", name] for name in BANK_SUPPLIES}
    right_ends = draw_gap(pen, -1, right_supply, axis, total)
    half_track = TRACK_WIDTH / 2
    for name, offset in CODE_TRACKS.items():
        pen.box("met5", ends[name] - half_track, axis + offset - half_track, right_ends[name] + half_track, axis + offset + half_track)

    # ports of the code and the shared supplies at the outer end of X1's bank
    for name, offset in cap_trim.LINES:
        y = axis + offset
        pen.box("met3", left_bank, y - cap_trim.LINE_WIDTH / 2, left_bank + 1.0, y + cap_trim.LINE_WIDTH / 2)
        pen.box("met3_pin", left_bank, y - cap_trim.LINE_WIDTH / 2, left_bank + 1.0, y + cap_trim.LINE_WIDTH / 2)
        pen.text("met3_label", name, left_bank + 0.5, y)

    # met5 tracks: X1 from its bank's exit bars, X2 to the other bank's, each pair to its farthest stub
    x1_end = max(stubs["X1P"], stubs["X1N"]) + 1.0
    x2_end = min(stubs["X2P"], stubs["X2N"]) - 1.0
    for name in TRACKS:
        y = axis + TRACKS[name]
        node = name[:2]
        x1, x2 = (bars[node], x1_end) if node == "X1" else (x2_end, bars[node])
        pen.via4(bars[node], y)
        pen.box("met5", x1 - half_track, y - half_track, x2 + half_track, y + half_track)
        label_x = -BANK_GAP / 2 if node == "X1" else total + BANK_GAP / 2
        pen.box("met5_pin", label_x - 0.5, y - half_track, label_x + 0.5, y + half_track)
        pen.text("met5_label", name, label_x, y)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw the resonator and write its GDS.")
    parser.add_argument("--out", default="build/gds/resonator.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
