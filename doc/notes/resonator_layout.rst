Resonator layout
================

layout/resonator.py draws the resonator with klayout.db and writes build/gds/resonator.gds
(``make gds``). It places two nauta_ota cells from layout/nauta_ota.py and four cap_mim_m3_1 halves
of 41.1 x 41.1 um, and wires every net with explicit shapes. The cell is 142.73 x 104.29 um
(14,885 um2 by the sign-off area figure).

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
halves at 41.1 um and the half-width cross fingers in the integrator cells. The schematic's estimate was 90 fF to ground per side (60 fF of bottom plate and
wire, 20 fF at an integrator output and 10 fF at an input) and nothing across a pair.

.. list-table::
   :header-rows: 1

   * - Node
     - To VSS
     - To VSS and the other supply pins
     - Across the pair
   * - X1P
     - 73.5 fF
     - 92.7 fF
     - 338 fF
   * - X1N
     - 62.3 fF
     - 91.2 fF
     - 338 fF
   * - X2P
     - 60.3 fF
     - 87.4 fF
     - 345 fF
   * - X2N
     - 69.8 fF
     - 88.8 fF
     - 345 fF

The capacitance to the supplies agrees with the estimate within 5%. The capacitance across each pair
is new. About 280 fF of it is the met4 top plate over the met3 bottom plate (1,657 um2 a half),
which Magic counts at 84 aF/um2 beside the MIM device itself. The rest, about 60 fF, lies in the
wiring and the integrator cells. The capm plate lies between the two metals, so silicon probably has
less of the first part than the extracted netlist. The couplings between X1 and X2 are 25 to 30 fF.

Tuning with the extracted resonator
-----------------------------------
The extra capacitance across each pair (about 5% of the node capacitance) raised the tuned VTUNE_F
of the extracted resonator at 41.5 um from the schematic's 1.551 V to 1.591 V at tt, and to 1.950 V
at ss_hot (the resonator_alone bench, ``signoff run signoff/resonator.toml``). The MIM side was then
lowered to 40.4 um, which returns the figures to those of the schematic.

Whole fingers in the fixed cross group on VTUNE_F step the Q balance too coarsely to centre VTUNE_Q
at every corner, so that group now holds 14 fingers and one half-width finger a side (finger_half,
with nfet_01v8_lvt 0.42 um and pfet_01v8_lvt 0.70 um), and the MIM side is 41.1 um. The last column
is this design, from the same bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE_F, 41.5 um
     - VTUNE_F, 40.4 um
     - VTUNE_F, 41.1 um and half finger
   * - tt
     - 1.591 V
     - 1.551 V
     - 1.580 V
   * - ss_hot
     - 1.950 V
     - 1.882 V
     - 1.926 V
   * - ff_cold
     - 1.364 V
     - 1.337 V
     - 1.358 V
   * - sf_cold
     - 1.698 V
     - 1.663 V
     - 1.689 V
   * - fs_hot
     - 1.522 V
     - 1.476 V
     - 1.508 V

The whole filter with the extracted resonator in every instance was run with ``signoff sim
signoff/ladder_bpf.toml filter_ac --corner ss_hot,ff_cold,fs_hot,tt --samples 0``. Every row of
filter_ac was met at these four corners, tune_f_margin and tune_q_margin (1.35 to 1.93 V) among
them. Note that VTUNE_F at ss_hot is 4 mV under the margin's upper end.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - fs_hot
   * - vtune_f
     - 1.580 V
     - 1.926 V
     - 1.358 V
     - 1.507 V
   * - vtune_q
     - 1.576 V
     - 1.881 V
     - 1.367 V
     - 1.374 V
   * - fc_mhz
     - 49.983 MHz
     - 49.991 MHz
     - 49.976 MHz
     - 49.967 MHz
   * - bw_mhz
     - 4.940 MHz
     - 4.940 MHz
     - 4.943 MHz
     - 4.924 MHz
   * - ripple_db
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
   * - atten40_db
     - 39.39 dB
     - 39.44 dB
     - 39.44 dB
     - 39.32 dB
   * - atten60_db
     - 34.05 dB
     - 34.03 dB
     - 34.16 dB
     - 34.02 dB
   * - gain_db
     - -6.06 dB
     - -6.04 dB
     - -6.02 dB
     - -6.05 dB
   * - gd_ns
     - 128.4 ns
     - 128.4 ns
     - 128.5 ns
     - 128.4 ns

The resonator bench at tt (``signoff sim signoff/ladder_bpf.toml resonator --corner tt``, extracted)
gave f0 of 49.997 MHz and a Q of 10.05 at VTUNE_F 1.580 V and VTUNE_Q 1.576 V.

The ota and unit benches at tt on the nauta_ota schematic with the half finger (``signoff sim
signoff/ladder_bpf.toml ota unit --corner tt``) gave a gm of 4.694 mS, an output conductance of
-36.3 uS, an integrator phase of 0.117 mrad and a unit ratio of 20, with 19.38 to 20.36 over
20 mismatch samples.

filter_im3 was last run at 40.4 um with 15 cross fingers a side (-29.9 dBc and a sink headroom of
0.80 V at tt) and has not been run with this design. The other benches and corners of
ladder_bpf.toml have not been run with the extracted resonator yet.

Checks
------
signoff/resonator.toml judges the drawn resonator: DRC in the kit's KLayout deck and Magic's full
rules, LVS against cells/resonator.spice with nauta_ota.spice, finger.spice and finger_half.spice,
extraction, and one row. The row holds the VTUNE_F that puts the peak of the extracted resonator at 50 MHz, between its
own two input units and two termination units and with the other loads of resonator A's outer node,
inside the pin's range of 1.30 to 1.98 V at all five corners. ``signoff run signoff/resonator.toml``
gave SIGNOFF PASS, with 1.358 to 1.926 V.

signoff/ladder_bpf.toml gives the resonator its layout, so every filter bench simulates the
extracted netlist. Its nets are flat there, and filter_im3 probes the follower outputs as
xdut.xa.xfwd_folp rather than xdut.xa.xfwd.folp.

Layout fault
------------
tests/faults/uncrossed_return.patch draws xret's inputs uncrossed (X2P on its INP bus and X2N on
its INN bus). The faults group of resonator.toml remakes the GDS with the patch and expects LVS to
fail. It did, on the wiring of xret's main fingers.
