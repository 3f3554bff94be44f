import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from nauta_ota import CUT, Pen, centred, gate_contact, snap, tap_strip  # noqa: E402

# pass devices: finger count, finger width and length in um.
# Odd counts give an even number of rows, so XP and XN get the same rows and one outer row each.
PASS_N = (7, 10.71, 0.15)
PASS_P = (9, 11.11, 0.35)

# gate driver
DRIVER_WN, DRIVER_WP, DRIVER_L = 1.0, 2.0, 0.15

RING = 0.4
RING_GAP = 0.34
WELL_GAP = 0.5
SPINE_GAP = 0.2
SPINE_WIDTH = 0.4
PAD_HEIGHT = 1.4
EN_HALF = 0.6
# XP strap centre from the cell's vertical centre line, XN mirrored
STRAP_OFFSET = 2.7
STRAP_WIDTH = 2.0
SUPPLY_WIDTH = 1.7


def ring(pen, x1, y1, x2, y2, kind):
    """Tap ring on li and met1 around the inner box. Returns the centre line of each side."""
    sides = [
        (x1 - RING, y1 - RING, x2 + RING, y1, False), (x1 - RING, y2, x2 + RING, y2 + RING, False),
        (x1 - RING, y1, x1, y2, True), (x2, y1, x2 + RING, y2, True),
    ]
    for left, bottom, right, top, vertical in sides:
        tap_strip(pen, left, right, bottom, top, kind, vertical=vertical)
        pen.box("met1", left, bottom, right, top)
    if kind == "n":
        pen.box("nwell", x1 - RING - 0.18, y1 - RING - 0.18, x2 + RING + 0.18, y2 + RING + 0.18)
    half = RING / 2
    return {"left": x1 - half, "right": x2 + half, "bottom": y1 - half, "top": y2 + half}


def band(pen, y0, count, width, length, kind):
    """Horizontal fingers on one diffusion centred on x = 0, with a contacted poly spine at each end.

    Rows alternate XP and XN from the bottom. Returns the rows as (y, net), the gate centres,
    the diffusion's top and the x of the right spine."""
    pitch = snap(length + CUT + 0.11)
    half = width / 2
    top = y0 + count * pitch + CUT + 0.12
    pen.box("diff", -half, y0, half, top)
    pen.box("nsdm" if kind == "n" else "psdm", -half - 0.125, y0 - 0.125, half + 0.125, top + 0.125)
    pen.box("lvtn", -half - 0.18, y0 - 0.18, half + 0.18, top + 0.18)

    rows = []
    cuts = centred(-half + 0.06, half - 0.06)
    for n in range(count + 1):
        y = y0 + 0.06 + CUT / 2 + n * pitch
        for x in cuts:
            pen.square("licon", x, y, CUT)
            pen.mcon_on_li(x, y)
        pen.box("li", cuts[0] - CUT / 2 - 0.08, y - CUT / 2, cuts[-1] + CUT / 2 + 0.08, y + CUT / 2)
        pen.box("met1", cuts[0] - CUT / 2 - 0.06, y - 0.115, cuts[-1] + CUT / 2 + 0.06, y + 0.115)
        rows.append((y, "XP" if n % 2 == 0 else "XN"))

    # every finger is contacted on both spines
    gates = [y0 + 0.06 + CUT + 0.055 + length / 2 + n * pitch for n in range(count)]
    spine = half + SPINE_GAP + SPINE_WIDTH / 2
    outer = half + SPINE_GAP + SPINE_WIDTH
    for y in gates:
        pen.box("poly", -outer, y - length / 2, outer, y + length / 2)
    low, high = gates[0] - CUT / 2 - 0.08, gates[-1] + CUT / 2 + 0.08
    for x in (-spine, spine):
        pen.box("poly", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        for y in gates:
            gate_contact(pen, x, y)
        pen.box("li", x - CUT / 2, low, x + CUT / 2, high)
        pen.box("met1", x - 0.16, gates[0] - CUT / 2 - 0.06, x + 0.16, gates[-1] + CUT / 2 + 0.06)
        pen.box("npc", x - CUT / 2 - 0.1, gates[0] - CUT / 2 - 0.1, x + CUT / 2 + 0.1, gates[-1] + CUT / 2 + 0.1)
    return rows, gates, top, spine


def inverter_pair(pen, left, base, w, kind):
    """Both inverters of the driver on one supply, diffusion from base to base + w.

    Sources are the outer strips, EN's gate is contacted below and ENB's above. Returns the x of
    ENB's drain, ENI's drain and EN's gate, and the inner box of the ring."""
    island = 2 * (0.06 + CUT + 0.055) + DRIVER_L
    second = left + island + 0.27
    implant = "nsdm" if kind == "n" else "psdm"
    for x in (left, second):
        pen.box("diff", x, base, x + island, base + w)
    pen.box(implant, left - 0.125, base - 0.125, second + island + 0.125, base + w + 0.125)
    source_left, gate_en, drain_enb = left + 0.145, left + 0.36, left + 0.575
    drain_eni, gate_enb, source_right = second + 0.145, second + 0.36, second + 0.575

    cuts = centred(base + 0.06, base + w - 0.06)
    for x in (source_left, drain_enb, drain_eni, source_right):
        for y in cuts:
            pen.square("licon", x, y, CUT)
        pen.box("li", x - CUT / 2, cuts[0] - CUT / 2 - 0.08, x + CUT / 2, cuts[-1] + CUT / 2 + 0.08)

    # gate pads sit 0.32 um off the diffusion, as Magic asks of a poly contact beside p+
    below, above = base - 0.32, base + w + 0.32
    pen.box("poly", gate_en - DRIVER_L / 2, below, gate_en + DRIVER_L / 2, base + w + 0.13)
    pen.box("poly", gate_enb - DRIVER_L / 2, base - 0.13, gate_enb + DRIVER_L / 2, above)
    for x, y in ((gate_en, below), (gate_enb, above)):
        pen.box("poly", x - CUT / 2 - 0.05, y - CUT / 2 - 0.08, x + CUT / 2 + 0.05, y + CUT / 2 + 0.08)
        pen.box("npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    gate_contact(pen, gate_en, below)
    gate_contact(pen, gate_enb, above, metal=False)

    # ENB drain up and over to ENB's gate on li
    pen.box("li", drain_enb - CUT / 2, cuts[0] - CUT / 2 - 0.08, drain_enb + CUT / 2, above + CUT / 2)
    pen.box("li", drain_enb - CUT / 2, above - CUT / 2, gate_enb, above + CUT / 2)

    inner = (left - 0.35, below - CUT / 2 - 0.08 - 0.3, second + island + 0.35, above + CUT / 2 + 0.08 + 0.3)
    for x, edge in ((source_left, inner[0]), (source_right, inner[2])):
        pen.box("li", edge, base + w / 2 - CUT / 2, x, base + w / 2 + CUT / 2)
    return {"enb": drain_enb, "eni": drain_eni, "en": gate_en, "inner": inner}


def draw(layout):
    if layout.has_cell("dishal_switch"):
        return layout.cell("dishal_switch")
    cell = layout.create_cell("dishal_switch")
    pen = Pen(layout, cell)

    # gate driver above the pads, NMOS pair left and PMOS pair right of the EN pad
    island = 2 * (0.06 + CUT + 0.055) + DRIVER_L
    pair = 2 * island + 0.27
    base = PAD_HEIGHT
    gap = (WELL_GAP + 0.18) / 2
    n_driver = inverter_pair(pen, -gap - RING - 0.35 - pair, base, DRIVER_WN, "n")
    p_driver = inverter_pair(pen, gap + RING + 0.35, base, DRIVER_WP, "p")
    n_driver["ring"] = ring(pen, *n_driver["inner"], "p")
    p_driver["ring"] = ring(pen, *p_driver["inner"], "n")
    y_en, y_enb, y_eni = base - 0.32, base + 0.25, base + 0.75

    # pass nfet above the driver, pass pfet above it, each in its own ring
    n_count, n_width, n_length = PASS_N
    p_count, p_width, p_length = PASS_P
    n_y0 = p_driver["inner"][3] + RING + 0.18 + WELL_GAP + RING + RING_GAP
    n_rows, n_gates, n_top, n_spine = band(pen, n_y0, n_count, n_width, n_length, "n")
    n_edge = n_spine + SPINE_WIDTH / 2 + 0.3
    n_ring = ring(pen, -n_edge, n_y0 - RING_GAP, n_edge, n_top + RING_GAP, "p")

    p_y0 = n_top + RING_GAP + RING + WELL_GAP + 0.18 + RING + RING_GAP
    p_rows, p_gates, p_top, p_spine = band(pen, p_y0, p_count, p_width, p_length, "p")
    p_edge = p_spine + SPINE_WIDTH / 2 + 0.3
    p_ring = ring(pen, -p_edge, p_y0 - RING_GAP, p_edge, p_top + RING_GAP, "n")
    top = p_top + RING_GAP + RING + 0.18

    # ENI to the nfet spines
    pen.box("met2", -n_spine, y_eni - 0.16, n_spine, y_eni + 0.16)
    for x in (-n_spine, n_spine):
        pen.box("met2", x - 0.14, y_eni - 0.16, x + 0.14, n_gates[-1] + 0.16)
        for y in n_gates:
            pen.via1(x, y)

    # ENB outside the nfet ring to the pfet spines
    enb_x = snap(p_ring["right"] + 0.6)
    jog = p_gates[len(p_gates) // 2]
    pen.box("met2", -enb_x - 0.14, y_enb - 0.16, enb_x + 0.14, y_enb + 0.16)
    for sign in (-1, 1):
        x = sign * enb_x
        pen.box("met2", x - 0.14, y_enb - 0.16, x + 0.14, jog + 0.16)
        pen.box("met2", min(x, sign * p_spine), jog - 0.16, max(x, sign * p_spine), jog + 0.16)
        pen.box("met2", sign * p_spine - 0.14, p_gates[0] - 0.16, sign * p_spine + 0.14, p_gates[-1] + 0.16)
        for y in p_gates:
            pen.via1(sign * p_spine, y)

    # driver nets
    for driver in (n_driver, p_driver):
        for net, y in (("enb", y_enb), ("eni", y_eni), ("en", y_en)):
            pen.mcon_on_li(driver[net], y)
            pen.via1(driver[net], y)
    pen.box("met2", n_driver["en"], y_en - 0.16, p_driver["en"], y_en + 0.16)
    pen.via2(0, y_en)

    # XP strap left and XN strap mirrored right, stacked onto every row of their net
    bottom = n_rows[0][0] - 0.3
    for net, sign in (("XP", -1), ("XN", 1)):
        x = sign * STRAP_OFFSET
        pen.box("met3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
        for y, row_net in n_rows + p_rows:
            if row_net == net:
                for dx in (-0.6, 0, 0.6):
                    pen.strap(x + dx, y, y)
        pen.label(net, x - STRAP_WIDTH / 2, top - 1.2, x + STRAP_WIDTH / 2, top)

    # supplies: pads at the bottom edge and a column up each side
    column = snap(n_ring["right"] - 0.25)
    outer = column + SUPPLY_WIDTH
    for net, sign in (("VSS", -1), ("VDD", 1)):
        pen.box("met3", sign * column, 0, sign * outer, p_ring["top"] + RING / 2)
        pen.box("met3", sign * (EN_HALF + 0.3), 0, sign * outer, PAD_HEIGHT)
        pen.label(net, sign * (EN_HALF + 0.3), 0, sign * outer, PAD_HEIGHT)
    pen.box("met3", -EN_HALF, 0, EN_HALF, PAD_HEIGHT)
    pen.label("EN", -EN_HALF, 0, EN_HALF, PAD_HEIGHT)

    # supply stacks onto the rings, clear of the EN pad and of ENB's jog
    half = RING / 2
    edge = EN_HALF + 0.5
    spots = [(x, n_driver["ring"]["bottom"]) for x in centred(n_driver["ring"]["left"], -edge, size=0.33, pitch=0.8)]
    spots += [(x, p_driver["ring"]["bottom"]) for x in centred(edge, p_driver["ring"]["right"], size=0.33, pitch=0.8)]
    spots += [(n_ring["left"], y) for y in centred(n_ring["bottom"] + half, n_ring["top"] - half, size=0.37, pitch=0.8)]
    spots += [(p_ring["right"], y) for y in centred(p_ring["bottom"] + half, p_ring["top"] - half, size=0.37, pitch=0.8)
              if abs(y - jog) > 0.6]
    for x, y in spots:
        pen.strap(x, y, y)

    # origin at the lower left corner
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw the Dishal test switch and write its GDS.")
    parser.add_argument("--out", default="build/gds/dishal_switch.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
