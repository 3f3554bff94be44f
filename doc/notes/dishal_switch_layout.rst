Test switch layout
==================

layout/dishal_switch.py draws dishal_switch with klayout.db and writes build/gds/dishal_switch.gds
(``$PYTHON_EXE layout/dishal_switch.py``). The cell is 15.81 x 18.345 um (290 um2 by the sign-off
area figure) and is placed once on each resonator's X1 pair.

Floorplan
---------
The pass nfet (nfet_01v8_lvt) sits in a p+ ring on VSS, with the pass pfet (pfet_01v8_lvt) above it
in its own n well and n+ ring on VDD. Both are drawn as horizontal fingers on one diffusion each,
7 fingers of 10.71 um for the nfet and 9 fingers of 11.11 um for the pfet. Every finger runs into a
poly spine at each end, and each spine carries a contact on every finger. ENI reaches the nfet
spines and ENB the pfet spines on met2, down both sides of the cell.

The gate driver is placed below the nfet ring. Its two nfets share a p+ ring left of the cell's
centre line, and its two pfets share an n well and n+ ring right of it. EN's gates are contacted
below the diffusion and ENB's gates above it.

Source and drain rows alternate between XP and XN from the bottom of each band. XP's rows are
stacked up to a met3 strap left of the centre line, and XN's to the mirror image of that strap on
the right. The two straps are 2 um wide, of equal length, and reach the top edge, where they are the
ports. VSS and VDD run up the left and right edges on met3, from their pads at the bottom edge.

.. list-table::
   :header-rows: 1

   * - Port
     - met3 box (um)
     - Edge
   * - XP
     - 4.205, 5.85 to 6.205, 18.345 (pin 17.145 to 18.345)
     - top
   * - XN
     - 9.605, 5.85 to 11.605, 18.345 (pin 17.145 to 18.345)
     - top
   * - VSS
     - 0, 0 to 7.005, 1.4
     - bottom
   * - EN
     - 7.305, 0 to 8.505, 1.4
     - bottom
   * - VDD
     - 8.805, 0 to 15.81, 1.4
     - bottom

The XP and XN straps mirror each other about x = 7.905 um. VSS and VDD continue from their pads as
1.7 um columns at the left and right edges, up to y = 18.165 um.

Matching
--------
Because both finger counts are odd, each band has an even number of rows, so XP and XN get the same
number of rows and one outer row each. The extracted junctions are the same on both sides.

.. list-table::
   :header-rows: 1

   * - Net
     - nfet area
     - nfet perimeter
     - pfet area
     - pfet perimeter
   * - XP
     - 12.049 um2
     - 87.93 um
     - 15.610 um2
     - 113.91 um
   * - XN
     - 12.049 um2
     - 87.93 um
     - 15.610 um2
     - 113.91 um

These are sums of AD and AS (PD and PS) over the extracted devices on each net. The schematic
estimates a single finger (21.75 and 29 um2 a side).

The wiring capacitance of the two sides agrees within 0.01 fF to ENB and ENI. XP has 0.38 fF less
to VDD than XN and 0.36 fF more to VSS, because the VDD column runs on the XN side, so the totals to
the two supplies differ by 0.02 fF. XP and XN couple 25.5 fF to each other, mostly between
neighbouring rows. With the switch off at tt (VDD = 1.8 V, both sides at 0.95 V), a scratch AC
analysis at 50 MHz of the extracted cell gave 98.6 fF on each side with the other side grounded,
against 88.8 fF for the schematic.

Checks
------
``signoff run --only drc,lvs,pex`` on a scratch configuration of kind analog with this cell alone
passed all three groups, with no error in the KLayout deck or in Magic's full rules and the circuits
matching (6 devices after merging, 5 ports). The wiring figure was 85.5 fF. The project's switch
bench on the extracted cell gave an on-resistance of 50.3 ohm at tt and 123.9 ohm at ss_hot.
