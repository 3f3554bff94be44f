Resonator layout
================

layout/resonator.py draws the resonator with klayout.db and writes build/gds/resonator.gds
(``make gds``). It places two nauta_ota cells from layout/nauta_ota.py and four cap_mim_m3_1 halves
of 40.4 x 40.4 um, and wires every net with explicit shapes. The cell is 140.25 x 102.89 um
(14,430 um2 by the sign-off area figure).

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
halves at 40.4 um. The schematic's estimate was 90 fF to ground per side (60 fF of bottom plate and
wire, 20 fF at an integrator output and 10 fF at an input) and nothing across a pair.

.. list-table::
   :header-rows: 1

   * - Node
     - To VSS
     - To VSS and the other supply pins
     - Across the pair
   * - X1P
     - 72.1 fF
     - 91.0 fF
     - 328 fF
   * - X1N
     - 61.0 fF
     - 89.3 fF
     - 328 fF
   * - X2P
     - 59.1 fF
     - 85.8 fF
     - 335 fF
   * - X2N
     - 68.3 fF
     - 87.0 fF
     - 335 fF

The capacitance to the supplies agrees with the estimate within 5%. The capacitance across each pair
is new. About 270 fF of it is the met4 top plate over the met3 bottom plate, which Magic counts at
84 aF/um2 beside the MIM device itself, and 44 fF lies between the output buses of the integrator
cell. The capm plate lies between the two metals, so silicon probably has less of the first part
than the extracted netlist. The couplings between X1 and X2 are 25 to 29 fF, of which 21 to 23 fF
lie in the integrator cells.

Tuning with the extracted resonator
-----------------------------------
The extra capacitance across each pair (about 5% of the node capacitance) raised the tuned VTUNE_F
of the extracted resonator at 41.5 um from the schematic's 1.551 V to 1.591 V at tt, and to 1.950 V
at ss_hot (the resonator_alone bench, ``signoff run signoff/resonator.toml``). The MIM side was then
lowered to 40.4 um, which returns the figures to those of the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE_F, 41.5 um
     - VTUNE_F, 40.4 um
   * - tt
     - 1.591 V
     - 1.551 V
   * - ss_hot
     - 1.950 V
     - 1.882 V
   * - ff_cold
     - 1.364 V
     - 1.337 V
   * - sf_cold
     - 1.698 V
     - 1.663 V
   * - fs_hot
     - 1.522 V
     - 1.476 V

At tt, with the extracted resonator at 40.4 um in every instance of the filter (``signoff sim
signoff/ladder_bpf.toml resonator --corner tt`` and ``filter_ac --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - resonator.f0_mhz
     - 49.998 MHz
   * - resonator.q
     - 10.09
   * - resonator.vtune_f, vtune_q
     - 1.551 V, 1.589 V
   * - filter_ac.fc_mhz
     - 49.986 MHz
   * - filter_ac.bw_mhz
     - 4.941 MHz
   * - filter_ac.ripple_db
     - 0.00 dB
   * - filter_ac.atten40_db, atten60_db
     - 39.48 dB, 34.13 dB
   * - filter_ac.gain_db
     - -6.04 dB
   * - filter_ac.gd_ns
     - 128.5 ns

filter_ac at ss_hot and ff_cold (``signoff sim``, extracted) tuned VTUNE_F to 1.882 and 1.337 V and
VTUNE_Q to 1.900 and 1.377 V, within 7 mV of the schematic's CI run. filter_im3 at tt gave
-29.9 dBc and a sink headroom of 0.80 V, read on the flat follower nets. The other benches and
corners of ladder_bpf.toml have not been run with the extracted resonator yet.

Checks
------
signoff/resonator.toml judges the drawn resonator: DRC in the kit's KLayout deck and Magic's full
rules, LVS against cells/resonator.spice with nauta_ota.spice and finger.spice, extraction, and one
row. The row holds the VTUNE_F that puts the peak of the extracted resonator at 50 MHz, between its
own two input units and two termination units and with the other loads of resonator A's outer node,
inside the pin's range of 1.30 to 1.98 V at all five corners. ``signoff run signoff/resonator.toml``
gave SIGNOFF PASS, with 1.337 to 1.882 V.

signoff/ladder_bpf.toml gives the resonator its layout, so every filter bench simulates the
extracted netlist. Its nets are flat there, and filter_im3 probes the follower outputs as
xdut.xa.xfwd_folp rather than xdut.xa.xfwd.folp.

Layout fault
------------
tests/faults/uncrossed_return.patch draws xret's inputs uncrossed (X2P on its INP bus and X2N on
its INN bus). The faults group of resonator.toml remakes the GDS with the patch and expects LVS to
fail. It did, on the wiring of xret's main fingers.
