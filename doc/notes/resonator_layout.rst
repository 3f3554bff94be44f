Resonator layout
================

layout/resonator.py draws the resonator with klayout.db and writes build/gds/resonator.gds
(``make gds``). It places two nauta_ota cells from layout/nauta_ota.py, four cap_mim_m3_1 halves
of 31.2 x 31.2 um and two cap_trim banks from layout/cap_trim.py, and wires every net with
explicit shapes. The cell is 614.85 x 86.98 um (53,477 um2 by the sign-off area figure).

.. image:: ../resonator_layout.png

Floorplan
---------
The forward integrator (xfwd) is on the left and the return integrator (xret) on the right, its
mirror image about the vertical centre line. Their met3 supply buses (VTUNE_F, VTUNE_Q, VDD, NBIAS,
VSS) are joined across the 2 um gap between the cells. The signal buses of the two cells stop at
the gap.

The fixed X1 pair sits above and below xfwd, and the fixed X2 pair above and below xret. In each
pair the upper half has its top plate on the P node and the lower half on the N node. A node's met4
strap runs from its top plate across the integrator to a met3 tab on the bottom plate of the other
half, and taps the integrator's input bus on the way (X1P on xfwd's INP, X2P on xret's INN). Each
node then reaches the output bus of the other integrator over a met5 track and a met4 stub. The
crossing of X2 into xret, which is the loop's inversion, takes place where the X2 straps tap xret's
buses, so no wire has to cross another on the same layer.

The X1 trim bank is placed 10.5 um left of xfwd and the X2 bank, mirrored, 10.5 um right of xret.
Both banks lie on the integrators' signal axis, so the met5 tracks of each node run straight from the
integrators to met4 exit bars at the inner end of its bank. A bank holds seven MIM units a side in
one row, the P row below the axis and the N row above it. Bit 2 takes the four units at the outer
end, bit 1 the next two and bit 0 the one next to the exit bars. The units of a bit share one met3
bottom plate, and the top plates of a side are joined on met4. Each bit has its own switch block on
the axis, centred under its bottom plates.

A switch block contains the series switch on the axis and a ground switch in a band either side
of it. The gates run along the axis, so every switch is a stack of horizontal fingers of 17 to
25 um, and all of them join one poly spine at the left end of the block, which is contacted to the
bit's code line. Source and drain rows alternate on met1. Every T row is strapped on met2 to a T bus
between the series switch and the ground switch of its side, and the bus rises to met3 under the
route to the bit's bottom plates. The ground switches have VSS rows at both edges, and these rows run
on met1 into the tap ring on both sides. The two dc-path devices of each side share one diffusion,
with their inner node left uncontacted, beyond the ground switch of that side. A p+ tap ring on met1
surrounds every block. Five met3 lines run along the axis through both banks and carry CT0, CT1,
CT2, VSS and VDD.

.. list-table::
   :header-rows: 1

   * - Bit
     - Series switch
     - Each ground switch
   * - 0
     - 3 fingers of 16.67 um
     - 2 fingers of 25 um
   * - 1
     - 5 fingers of 20 um
     - 4 fingers of 25 um
   * - 2
     - 9 fingers of 22.22 um
     - 8 fingers of 25 um

Every finger is extracted as a device of its own, so the two banks add 114 transistors to the
extracted resonator, which holds 518 in all.

In each gap between a bank and the integrators, VDD and VSS step down on met3 to the buses of the
same name, and the code bits drop on met4 to three met5 lines that cross the integrators under the
X1P track and join the two banks. The fixed halves are placed 3.8 um from the integrators, which
keeps the lower ones clear of the lowest of these lines.

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
     - Place
   * - CT2, CT1, CT0, VDD, VSS
     - met3
     - outer end of the X1 bank
   * - VTUNE_F, VTUNE_Q, NBIAS
     - met3
     - left edge of xfwd
   * - X1P, X1N
     - met5
     - tracks in the gap left of xfwd
   * - X2P, X2N
     - met5
     - tracks in the gap right of xret

VTUNE_F, VTUNE_Q and NBIAS are labelled where their buses end inside the cell, between the X1 bank
and xfwd. A drawn level above would have to reach them there.

Matching
--------
In the fixed pairs every node carries one top plate, one bottom plate, one strap and one tab of the
same shape, so the two sides of a pair see the same bottom-plate and routing capacitance. The P and
N straps of a pair are equal in length and sit symmetrically about the pair's centre line. The met5
tracks of a pair mirror each other about the integrators' signal axis and run over the same length,
and the stubs of a pair are equal in length.

In a trim bank the N half is the P half mirrored about the axis. This covers the units, the bottom
plates, the met3 routes from each bottom plate to its T bus, the ground switches, the dc paths and
the exit bars. The series switch cannot be mirrored, because its rows alternate between T_P and
T_N. Its finger count is made odd, so that each side gets the same number of rows, one of them at an
edge. Its T_P straps take every other place along the band and its T_N straps the rest, so the band
turned half a turn about its centre is itself with T_P and T_N swapped. The unit side, the fixed MIM
side, the switch widths and the finger width are constants at the top of the two scripts.

Node capacitance
----------------
Figures from ``signoff extract signoff/resonator.toml resonator`` (capacitance only), with fixed
halves of 31.2 um and trim units of 29.5 um. Supply pins here include CT2, CT1 and CT0.

.. list-table::
   :header-rows: 1

   * - Node
     - To VSS
     - To VSS and the other supply pins
     - Across the pair
   * - X1P
     - 78.0 fF
     - 107.6 fF
     - 213 fF
   * - X1N
     - 69.4 fF
     - 103.3 fF
     - 213 fF
   * - X2P
     - 66.3 fF
     - 98.4 fF
     - 222 fF
   * - X2N
     - 75.9 fF
     - 100.6 fF
     - 222 fF

Each node also couples 307, 152 and 75 fF to the inner nodes of bits 2, 1 and 0 of its own bank,
beside the MIM devices. Most of this is the met4 top plate over the met3 bottom plate, which Magic
counts at 84 aF/um2 as it does on the fixed halves. These couplings are the same on the P and N
sides. The differences between P and N in the table come mostly from the integrators, as on the
earlier layout, and from the CT2 line, which runs 1.6 um beside the X1P track across the integrators
and adds about 7.5 fF to X1P alone. The sign-off figure resonator.wiring_fF is 4607 fF.

The inner nodes of both banks extract alike. Their capacitance to all supply pins together agrees
between the P and N sides within 0.03 fF. To VSS alone the sides differ by up to 0.57 fF, because the
T_P straps of the series switch pass under the VSS and VDD lines and the T_N straps under the code
lines.

.. list-table::
   :header-rows: 1

   * - Bit
     - T_P to the supply pins
     - T_N to the supply pins
     - T_P to VSS
     - T_N to VSS
     - T_P to T_N
   * - 2
     - 109.74 fF
     - 109.71 fF
     - 98.95 fF
     - 98.87 fF
     - 41.0 fF
   * - 1
     - 58.56 fF
     - 58.55 fF
     - 51.96 fF
     - 51.63 fF
     - 20.3 fF
   * - 0
     - 33.77 fF
     - 33.76 fF
     - 29.64 fF
     - 29.07 fF
     - 10.0 fF

With switches of 40, 80 and 160 um in fingers of 13 to 20 um, the inner nodes had 91.1, 47.5 and
26.8 fF to VSS and 33.0, 16.2 and 8.2 fF across the pair. The wider switches add about 8 fF to VSS
and 8 fF across the pair on bit 2.

Tuning with the extracted resonator
-----------------------------------
The resonator_alone bench has not been run on this layout. Its figures for the earlier layout
(40.75 um halves, no trim) are in the history of this note.

Checks
------
signoff/resonator.toml judges the drawn resonator: DRC in the kit's KLayout deck and Magic's full
rules, LVS against cells/resonator.spice with nauta_ota.spice, cap_trim.spice and finger.spice,
extraction, and one row. ``signoff run signoff/resonator.toml --only drc,lvs,pex`` passed all three
groups on this layout, with no DRC error in either deck and the circuits matching uniquely. The
whole configuration was not run.

signoff/ladder_bpf.toml gives the resonator its layout, so every filter bench simulates the
extracted netlist. Its nets are flat there, and filter_im3 probes the follower outputs as
xdut.xa.xfwd_folp rather than xdut.xa.xfwd.folp.

Layout fault
------------
tests/faults/uncrossed_return.patch draws xret's inputs uncrossed (X2P on its INP bus and X2N on
its INN bus). The faults group of resonator.toml remakes the GDS with the patch and expects LVS to
fail. With the patch applied to this layout, ``signoff run signoff/resonator.toml --only lvs``
failed on the wiring of xret's main fingers. The faults group itself was not run on this layout.
