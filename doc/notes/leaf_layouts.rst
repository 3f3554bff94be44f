Detector, bias and input network layouts
========================================

layout/rectifier.py, layout/bias.py and layout/input_network.py draw the three leaf cells that the
core places beside the resonators. Each script writes its cell alone to build/gds when it is run by
itself (``$PYTHON_EXE layout/rectifier.py``), and layout/ladder_bpf.py draws all three into the core. Each cell has its
origin at the lower left corner of its bounding box and its ports on met3 pads at its edges, each
pad at least 1.2 um on a side. Met4 is used only for the MIM top plates and their short straps, and
met5 not at all. Every res_high_po is drawn as straight segments by the segment helper in
layout/rectifier.py, and every MIM is drawn by its mim() helper with the plate and via3 rules of the
resonator.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Schematic
   * - rectifier
     - 76.45 x 58.565 um
     - cells/rectifier.spice
   * - bias
     - 32.0 x 49.005 um
     - cells/bias.spice, cells/finger.spice
   * - input_network
     - 66.25 x 41.41 um
     - none in the project (the core's LVS is flat)

Detector
--------
The P half of the rectifier is the N half mirrored about the vertical centre line. The two sense
resistors (26 segments of 0.35 x 25 um each) sit in the upper corners in their own p+ rings, with
both ends on their inner side, the top segment on INP or INN and the bottom one on MID. Between them,
the four native devices stand in one row, the rectifying pair outside and the reference pair inside,
with their sources inward. Each input pad on the top edge is straight above its device's gate and
feeds the gate and the resistor head over the same met2 strap, so INP and INN see the same wiring.
DETP, VDD and DETN run on met3 buses across the row, MID runs on met1 below it to the 7.1 um
capacitor in the centre, and every other net drops to the bottom edge on met2. The two hold
capacitors fill the lower half, their bottom plates joined by a VSS bar below the resistors, and
the sinks sit in the gap between them. Each hold top plate reaches its output pad on a met4 strap.

Bias
----
The 2 pF decoupling capacitor covers the upper part of the cell. Below it one p+ ring holds the
reference resistor (8 segments of 1 x 10.75 um, both ends on the right), the diode and a row of two
replica fingers between dummy fingers, drawn by nauta_ota.draw_row with the integrators' finger
cells. The replica's n tap rail is VTUNE_F and its track is VCM, which also reaches a tab under the
capacitor for the top plate. The bottom plate runs down the left edge as the VSS port.

Input network
-------------
The two coupling capacitors stand side by side, 2 um apart, with INP and INN on met4 straps up to
pads at the inner top corners. Each bottom plate (GP, GN) runs down the outer edge to the bottom of
the cell over the GP or GN head of its resistor (3 segments of 0.69 x 14 um, in a p+ ring below the
plate). The VCM heads meet on met2 at the centre of the bottom edge, and the two rings are joined on
met1 to the VSS pad beside it.

Ports
-----
.. list-table::
   :header-rows: 1

   * - Cell
     - Top edge
     - Bottom edge, left to right
   * - rectifier
     - INP, INN
     - VSS, DETP, NBIAS, VDD, DETN
   * - bias
     - none
     - VSS, VDD, NBIAS, VCM, VTUNE_F
   * - input_network
     - INP, INN
     - GP, VSS, VCM, GN

Extracted loads
---------------
Figures from ``signoff run --only drc,lvs,pex`` on a configuration of each cell alone
(capacitance only). The estimated wire loads of the schematics (50 fF on DETP and DETN, 60 fF on
NBIAS and 40 fF on VCM) were removed, because the drawn cells and the core's routing now give them.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring to VSS
     - Wiring to all nets
   * - rectifier INP, INN
     - 1.82 fF, 1.82 fF
     - 2.61 fF, 2.62 fF
   * - rectifier DETP, DETN
     - 97.9 fF, 97.9 fF
     - 101.9 fF, 102.4 fF
   * - bias NBIAS
     - 3.5 fF
     - 4.1 fF
   * - bias VCM
     - 92.7 fF
     - 94.0 fF
   * - input_network GP, GN
     - 19.1 fF, 19.1 fF
     - 106.1 fF, 106.1 fF

Most of the load on DETP, DETN, VCM and the coupling from GP to INP is the met4 top plate over its
met3 bottom plate beside the MIM device, which Magic counts at 84 aF/um2 as on the resonator. The
device gates and resistor bodies are in the models, not in these figures.

Checks
------
Each cell passed DRC in the kit's KLayout deck and Magic's full rules, LVS and extraction from
signoff on a scratch configuration of kind analog. The input network was matched against a scratch
subcircuit of the four devices of cells/ladder_bpf.spice (xcinp, xcinn, xrgp, xrgn).
