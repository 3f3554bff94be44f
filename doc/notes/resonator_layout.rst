Resonator layout
================

layout/resonator.py draws the resonator with klayout.db and writes build/gds/resonator.gds
(``make gds``). It places two nauta_ota cells from layout/nauta_ota.py and four cap_mim_m3_1 halves
of 40.75 x 40.75 um, and wires every net with explicit shapes. The cell is 140.25 x 103.59 um
(14,528 um2 by the sign-off area figure).

.. image:: ../resonator_layout.png

Floorplan
---------
The forward integrator (xfwd) is on the left and the return integrator (xret) on the right, its
mirror image about the vertical centre line. Their met3 supply buses (VTUNE_F, VTUNE_Q, VDD, NBIAS,
VSS) are joined across the 2 um gap between the cells, and the supply ports are labelled at the
left edge. The signal buses of the two cells stop at the gap.

The X1 pair sits above and below xfwd, and the X2 pair above and below xret. In each pair the upper
half has its top plate on the P node and the lower half on the N node. A node's met4 strap runs from
its top plate across the integrator to a met3 tab on the bottom plate of the other half, and taps
the integrator's input bus on the way (X1P on xfwd's INP, X2P on xret's INN). Each node then reaches
the output bus of the other integrator over a met5 track and a met4 stub. The crossing of X2 into
xret, which is the loop's inversion, takes place where the X2 straps tap xret's buses, so no wire has
to cross another on the same layer. X1 ports are on met5 at the left edge and X2 ports at the right
edge.

Matching
--------
Every node carries one top plate, one bottom plate, one strap and one tab of the same shape, so the
two sides of a pair see the same bottom-plate and routing capacitance. The P and N straps of a pair
are equal in length and sit symmetrically about the pair's centre line. The met5 tracks of a pair
mirror each other about the integrators' signal axis and run over the same length, and the stubs of
a pair are equal in length. The X2 tracks lie next to each other and the X1 tracks outside them, so
the X2 pair has about 7 fF more capacitance across it than the X1 pair.

Node capacitance
----------------
Figures from ``signoff extract signoff/resonator.toml resonator`` (capacitance only), with the MIM
halves at 40.75 um. The schematic's estimate was 90 fF to ground per side (60 fF of bottom plate
and wire, 20 fF at an integrator output and 10 fF at an input) and nothing across a pair.

.. list-table::
   :header-rows: 1

   * - Node
     - To VSS
     - To VSS and the other supply pins
     - Across the pair
   * - X1P
     - 72.5 fF
     - 91.5 fF
     - 333 fF
   * - X1N
     - 61.5 fF
     - 89.8 fF
     - 333 fF
   * - X2P
     - 59.6 fF
     - 86.3 fF
     - 340 fF
   * - X2N
     - 68.8 fF
     - 87.5 fF
     - 340 fF

The capacitance to the supplies agrees with the estimate within 5%. The capacitance across each pair
is new. About 270 fF of it is the met4 top plate over the met3 bottom plate, which Magic counts at
84 aF/um2 beside the MIM device itself, and the rest lies in the wiring and the integrator cells.
The capm plate lies between the two metals, so silicon probably has less of the first part than
the extracted netlist. The couplings between X1 and X2 are 25 to 30 fF for each pair of nets, and
most of them lie in the integrator cells. The sign-off figure resonator.wiring_fF is 1297 fF.

Tuning with the extracted resonator
-----------------------------------
The extra capacitance across each pair (about 5% of the node capacitance) raised the tuned VTUNE_F
at tt from the schematic's 1.551 V to 1.591 V with 41.5 um halves (the resonator_alone bench). The
MIM side sets where VTUNE_F sits over the corners and, through VTUNE_F at tt, the power at tt. At
40.75 um the power at tt stays within its limit and VTUNE_F at ff_cold ends 45 mV above the bottom
of its pin (note "Tuning margin"). VTUNE_F of the resonator_alone bench in the CI run of
signoff/resonator.toml, extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE_F
   * - tt
     - 1.564 V
   * - ss_hot
     - 1.903 V
   * - ff_cold
     - 1.346 V
   * - sf_cold
     - 1.674 V
   * - fs_hot
     - 1.490 V

The figures of the whole filter with the extracted resonator in every instance are in the README.

Checks
------
signoff/resonator.toml judges the drawn resonator: DRC in the kit's KLayout deck and Magic's full
rules, LVS against cells/resonator.spice with nauta_ota.spice and finger.spice, extraction, and one
row. The row holds the VTUNE_F that puts the peak of the extracted resonator at 50 MHz, between its
own two input units and two termination units and with the other loads of resonator A's outer node,
inside the pin's range of 1.30 to 1.98 V at all five corners. ``signoff run signoff/resonator.toml``
in the CI run gave SIGNOFF PASS.

signoff/ladder_bpf.toml gives the resonator its layout, so every filter bench simulates the
extracted netlist. Its nets are flat there, and filter_im3 probes the follower outputs as
xdut.xa.xfwd_folp rather than xdut.xa.xfwd.folp.

Layout fault
------------
tests/faults/uncrossed_return.patch draws xret's inputs uncrossed (X2P on its INP bus and X2N on
its INN bus). The faults group of resonator.toml remakes the GDS with the patch and expects LVS to
fail. It did, on the wiring of xret's main fingers.
