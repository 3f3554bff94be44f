import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nauta_ota  # noqa: E402
from nauta_ota import CUT, centred  # noqa: E402
from rectifier import CAPM_CLEARANCE, HEAD, RING_GAP, RING_WIDTH, Pen, mim, resistor, ring  # noqa: E402

# sink reference, 86 um of 1 um poly
REF_W = 1.0
REF_SEGMENTS = 8
REF_LENGTH = 10.75

DECOUPLE_SIDE = 31.6

# tap to tap between the inner rings and the outer one, wide enough for their implants to stay apart
RING_SPACE = 0.7
PAD_HEIGHT = 1.6
DROP_PITCH = 1.8


def draw(layout):
    if layout.has_cell("bias"):
        return layout.cell("bias")
    cell = layout.create_cell("bias")
    pen = Pen(layout, cell)
    inner = RING_WIDTH + RING_SPACE

    # reference resistor, both ends on its right side, VDD below and NBIAS above
    resistor_x = inner + RING_WIDTH + RING_GAP + HEAD
    resistor_y = inner + RING_WIDTH + RING_GAP + REF_W / 2
    ends, res_ring = resistor(pen, resistor_x, resistor_y, REF_W, REF_LENGTH, REF_SEGMENTS, first="right")
    strip_top = res_ring[3]

    # diode with its gate level with the NBIAS head
    diode_x = res_ring[2] + 1.0 + 1.3
    nbias_y = ends[1][1]
    diode_y = nbias_y - 1.275
    diode = nauta_ota.mos(pen, diode_x, diode_y, nauta_ota.SINK_W, nauta_ota.SINK_L, "n", swap=True)
    pen.box("li", diode["source"], diode_y - CUT / 2, diode["ring"][2], diode_y + CUT / 2)

    # replica fingers in a row of their own
    row, left, right = nauta_ota.draw_row(layout, "bias_replica", ["selfp", "selfp"], {"OUTP": nauta_ota.TRACKS[0]}, 0)
    row_x = diode["ring"][2] + 0.085 + 1.0 + 0.18 - left
    row_y = res_ring[1] + 0.8 - nauta_ota.PTAP[0]
    pen.place(row, row_x, row_y)
    left, right = row_x + left, row_x + right
    track_y = row_y + nauta_ota.TRACKS[0]
    vss_rail = row_y + nauta_ota.PTAP_Y
    tune_rail = row_y + nauta_ota.NTAP_Y

    # outer ring
    vcm_x = right + 0.6
    tune_x = vcm_x + DROP_PITCH
    outer = ring(pen, RING_WIDTH, RING_WIDTH, tune_x + 0.15 + RING_SPACE, strip_top + RING_SPACE)
    outer_mid = [value + (RING_WIDTH / 2 if n < 2 else -RING_WIDTH / 2) for n, value in enumerate(outer)]

    # rails and track out past the row's end
    half = nauta_ota.RAIL_HALF
    pen.box("met1", right, track_y - 0.13, vcm_x + 0.16, track_y + 0.13)
    pen.box("met1", right, tune_rail - half, tune_x + 0.16, tune_rail + half)
    pen.box("met1", right, vss_rail - half, outer[2], vss_rail + half)

    # inner rings into the outer one on met1
    for y in (res_ring[1] + 2.0, strip_top - 2.0):
        pen.box("met1", outer[0], y - 0.3, res_ring[0] + 0.1, y + 0.3)
    ring_x = diode_x + 0.9
    pen.box("met1", ring_x - 0.3, diode["ring"][3], ring_x + 0.3, outer_mid[3])

    # decoupling capacitor above, bottom plate down the left side as VSS
    capm_bottom = outer[3] + 0.3 + 0.9 + CAPM_CLEARANCE + 0.1
    plate = mim(pen, (outer[2] - DECOUPLE_SIDE) / 2, capm_bottom, DECOUPLE_SIDE)
    bottom = -0.125
    vss = (plate[0], bottom, plate[0] + 2.0, plate[1])
    pen.box("met3", *vss)
    for y in centred(outer[1] + 0.5, outer[3] - 0.5, size=0.3, pitch=3.0):
        pen.stack(outer_mid[0], y)

    # VCM tab under the plate, top plate strap down to it
    tab = (vcm_x - 0.8, outer[3] + 0.3, vcm_x + 0.8, outer[3] + 1.2)
    tab_y = (tab[1] + tab[3]) / 2
    pen.box("met3", *tab)
    pen.via3_array(vcm_x - 0.7, tab[1] + 0.15, vcm_x - 0.1, tab[3] - 0.15, 0.4)
    pen.box("met4", vcm_x - 0.8, tab[1], vcm_x, plate[1] + 0.6)
    pen.via2(vcm_x + 0.4, tab_y)

    # pads on the bottom edge
    pads = {
        "VDD": (ends[0][0] - 0.8, bottom, ends[0][0] + 0.8, bottom + PAD_HEIGHT),
        "NBIAS": (res_ring[2] + 0.5 - 0.8, bottom, res_ring[2] + 0.5 + 0.8, bottom + PAD_HEIGHT),
        "VCM": (vcm_x - 0.65, bottom, vcm_x + 0.65, bottom + PAD_HEIGHT),
        "VTUNE_F": (tune_x - 0.65, bottom, tune_x + 0.65, bottom + PAD_HEIGHT),
    }
    for box in pads.values():
        pen.box("met3", *box)
    pad_y = bottom + PAD_HEIGHT / 2

    # drops on met2
    def drop(x, y_from, y_to):
        pen.via2(x, y_to)
        pen.box("met2", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))

    vdd_x, vdd_y = ends[0]
    pen.via1(vdd_x, vdd_y)
    drop(vdd_x, vdd_y, pad_y)

    nbias_x = res_ring[2] + 0.5
    head_x = ends[1][0]
    pen.via1(head_x, nbias_y)
    pen.via1(diode_x, nbias_y)
    drain_y = diode_y + 0.8
    pen.via1(diode["drain"], drain_y)
    pen.box("met2", diode["drain"] - 0.13, drain_y, diode["drain"] + 0.13, nbias_y)
    pen.box("met2", head_x - 0.13, nbias_y - 0.14, diode_x + 0.13, nbias_y + 0.14)
    drop(nbias_x, nbias_y, pad_y)

    pen.via1(vcm_x, track_y)
    drop(vcm_x, tab_y, pad_y)
    pen.box("met2", vcm_x - 0.15, tab_y - 0.185, vcm_x + 0.55, tab_y + 0.185)
    pen.via1(tune_x, tune_rail)
    drop(tune_x, tune_rail, pad_y)

    ports = dict(pads, VSS=(vss[0], bottom, vss[2], bottom + PAD_HEIGHT))
    for net, box in ports.items():
        pen.label(net, *box)
    box = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw the bias cell and write its GDS.")
    parser.add_argument("--out", default="build/gds/bias.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
