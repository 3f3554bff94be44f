import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cap_trim  # noqa: E402
from nauta_ota import PTAP, tap_strip  # noqa: E402

# cap_mim_m3_1 side in um, 100 fF at nominal
SIDE = 7.07
CAP_GAP = 1.2
PLATE_SURROUND = 0.2
TOP_INSET = 0.2
CAP_VIA_MARGIN = 0.4
CAP_VIA_PITCH = 1.5

# the node pads keep 1.2 um from the grown bottom plate (capm.2b_a)
PAD_GAP = 1.4
PAD_WIDTH = 1.6
PAD_HEIGHT = 1.4
STRAP_WIDTH = 1.2
PORT = 1.2

# p tap under the shared bottom plate, below the capacitors
TAP_ROW = 1.3
TAP_LENGTH = 2.4


def draw(layout):
    if layout.has_cell("load_pair"):
        return layout.cell("load_pair")
    cell = layout.create_cell("load_pair")
    pen = cap_trim.Pen(layout, cell)
    width = 2 * (PLATE_SURROUND + SIDE) + CAP_GAP
    middle = width / 2
    bottom = TAP_ROW
    top = bottom + SIDE
    plate_top = top + PLATE_SURROUND
    pad_bottom = top + PAD_GAP
    height = pad_bottom + PAD_HEIGHT

    # shared bottom plate on VSS
    pen.box("met3", 0, 0, width, plate_top)

    # P left and N mirrored right, each top plate strapped up to its pad
    pads = {}
    for net, sign in (("P", -1), ("N", 1)):
        near = middle + sign * CAP_GAP / 2
        far = near + sign * SIDE
        x1, x2 = sorted((near, far))
        centre = (x1 + x2) / 2
        pen.box("capm", x1, bottom, x2, top)
        pen.box("met4", x1 + TOP_INSET, bottom + TOP_INSET, x2 - TOP_INSET, top - TOP_INSET)
        pen.via3_array(x1 + CAP_VIA_MARGIN, bottom + CAP_VIA_MARGIN, x2 - CAP_VIA_MARGIN, top - CAP_VIA_MARGIN, CAP_VIA_PITCH)
        pad = (centre - PAD_WIDTH / 2, pad_bottom, centre + PAD_WIDTH / 2, height)
        pen.box("met3", *pad)
        pen.box("met4", centre - STRAP_WIDTH / 2, top - TOP_INSET - 0.5, centre + STRAP_WIDTH / 2, height)
        pen.via3_array(pad[0] + 0.2, pad[1] + 0.2, pad[2] - 0.2, pad[3] - 0.2, 0.4)
        pads[net] = pad

    # substrate tie, stacked up to the bottom plate
    tap_y = TAP_ROW / 2
    half = (PTAP[1] - PTAP[0]) / 2
    tap_strip(pen, middle - TAP_LENGTH / 2, middle + TAP_LENGTH / 2, tap_y - half, tap_y + half, "p")
    pen.box("met1", middle - TAP_LENGTH / 2, tap_y - 0.3, middle + TAP_LENGTH / 2, tap_y + 0.3)
    for x in (middle - 0.8, middle + 0.8):
        pen.stack(x, tap_y)

    # ports
    for net, (x1, y1, x2, y2) in pads.items():
        centre = (x1 + x2) / 2
        pen.label(net, centre - PORT / 2, y2 - PORT, centre + PORT / 2, y2)
    pen.label("VSS", middle - PORT / 2, 0, middle + PORT / 2, PORT)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw the load capacitor pair and write its GDS.")
    parser.add_argument("--out", default="build/gds/load_pair.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
