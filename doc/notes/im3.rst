Two-tone intermodulation
========================

Failure
-------
The specification asks for third-order products below -32 dBc with two tones at 49.5 and 50.5 MHz,
100 mV peak differential each at the input, at every corner. The first design misses it at four
corners. The full ``signoff run`` of the schematic gave these filter_im3 figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - filter_im3.im3_dbc
     - -29.8 dBc
     - -36.8 dBc
     - -22.0 dBc
     - -28.2 dBc
     - -27.4 dBc

Cause
-----
Each source inside one integrator is 55 to 70 dB below the integrator's fundamental current at the
filter's swing (the breakdown below), and the filter output is 30 to 40 dB worse than that. By
hand, every integrator carries 20 fingers at 50 mV per tone while the input units deliver 2 fingers
at 100 mV, so its products are about 14 dB larger against the input drive than against its own
current, and six integrators add up to 16 dB more through a passband that also holds the products.
The figure that has to come down is therefore the product of a single integrator, and the ota_im3
testbench splits it into its sources.

Testbench
~~~~~~~~~
benches/ota_im3.sp includes the filter and the tuning search, so VTUNE_F and VTUNE_Q are the values
that the filter's own search finds at the corner. It then takes the node swing from the tuned
filter's AC response (the mean of the six resonator nodes at 49.5 and 50.5 MHz, against 100 mV per
tone at the input) and drives separate nauta_ota instances with that swing per tone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Drive
     - Read
   * - input_dbc
     - tones on the inputs, outputs held at the node common mode by ideal sources
     - output current, products against its own fundamental
   * - node_dbc
     - tones on the outputs, inputs at VCM, output common mode held by ideal sources
     - current into the nodes, products against the fundamental current of input_dbc
   * - node_free_dbc
     - as node_dbc, but the tones drive only the difference of the outputs, so their common mode is
       free
     - as node_dbc
   * - next_dbc, next_free_dbc
     - a second nauta_ota whose inputs are the driven nodes of node_dbc or node_free_dbc, outputs held
     - its output current, products against its own fundamental
   * - cm_1mhz_mv, cm_100mhz_mv
     - the free nodes of node_free_dbc
     - their common mode at the tone difference and at twice the tone frequency

The driven nodes carry the resonator's loading: the MIM pair, the bottom-plate and wire estimate,
and the input of the next integrator. The ideal sources exist only in the testbench. The difference
between next_free_dbc and next_dbc is the common-mode path: second-order currents of the node's
fingers move the node's common mode at 1 and 100 MHz, which is the input common mode of the next
integrator, and every inverter's gm follows its input common mode. The transient runs 2.2 us at a
fixed 0.2 ns step, and the last 2 us (a whole number of periods of both tones) are read by
``measure.im3_parts``. ``make im3-breakdown`` runs it at tt, ff_cold and fs_hot through
records/im3_breakdown.toml, which is kept out of the sign-off loop.

Breakdown
~~~~~~~~~
``signoff sim records/im3_breakdown.toml ota_im3`` on the schematic of the first design, products
in dBc. The tuned filter's nodes swing 0.49 to 0.52 times the input at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE_F, VTUNE_Q
     - node swing per tone
     - input_dbc
     - node_dbc
     - node_free_dbc
     - next_dbc
     - next_free_dbc
     - cm_1mhz_mv
   * - tt
     - 1.552, 1.589 V
     - 50.4 mV
     - -67.2
     - -69.8
     - -68.8
     - -67.6
     - -64.2
     - 0.28
   * - ff_cold
     - 1.334, 1.374 V
     - 50.1 mV
     - -63.4
     - -66.2
     - -63.1
     - -63.3
     - -54.7
     - 0.67
   * - fs_hot
     - 1.470, 1.386 V
     - 50.5 mV
     - -68.0
     - -62.7
     - -62.8
     - -67.1
     - -63.1
     - 0.37

The largest source is the common-mode path at ff_cold, which raises the next integrator's products
by 8.6 dB, and ff_cold is the corner that misses by the most. The static cubic term of the
integrator (input_dbc, and the ota bench's cubic_per_v2) is second there. At fs_hot the node's own
conductance leads by 5 dB: the search sets VTUNE_Q 84 mV below VTUNE_F, so the 12 surplus self
fingers run at less overdrive than the 15 cross fingers on VTUNE_F, and their cubic terms no
longer cancel. At tt the three sources are within 3 dB of each other.

Scratch DC runs of one finger (ngspice with the kit's corner files, output at the trip point,
VTUNE_F at the value the filter search finds) explain the common-mode path. The second-order term
of the inverter, a2/a1, is 0.48 /V at tt, 1.20 /V at ff_cold, 0.64 /V at sf_cold and 0.42 /V at
fs_hot. At ff_cold the devices run close to weak inversion at VTUNE_F = 1.334 V. The common mode
that the node's fingers generate scales with a2/a1, and the gm change of the next integrator scales
with it again, so this path grows as (a2/a1) squared. The pseudo-differential stage does not cancel
it by symmetry, because the square terms of both sides land in the common mode. A wider pfet
against the nfet balances the square terms of the two devices and lowers a2/a1.

Attempts
--------
Every attempt is a full filter_im3 run per corner with its own tuning search (``signoff sim
signoff/ladder_bpf.toml filter_im3 --corner X``, schematic), and power is filter_tran.p_mw at tt.
Attempts that leave the specification's devices are listed for completeness and not counted.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - power at tt
     - counted
   * - first design
     - -29.8
     - -36.8
     - -22.0
     - -28.2
     - -27.4
     - 22.6 mW
     - yes
   * - finger 1.20 / 2.00 um, L = 0.5 um
     - -31.0
     -
     -
     -
     -
     -
     - no, L outside the specification
   * - finger 1.68 / 2.80 um, L = 0.7 um
     - -33.8
     -
     -
     -
     -
     -
     - no, L outside the specification
   * - attempt 1
     - -33.8
     - -37.8
     - -26.5
     - -33.1
     - -29.3
     - 22.4 mW
     - yes
   * - attempt 2
     - -34.4
     - -37.4
     - -27.9
     - -34.0
     - -29.2
     - 22.7 mW
     - yes

The two L = 0.5 and 0.7 um runs were scratch runs at tt only.

Attempt 1 changes the finger to nfet 0.70 um and pfet 1.75 um (ratio 2.5, L = 0.35 um), which
brings a2/a1 to 0.12 /V at tt and 0.68 /V at ff_cold, and pays for the wider finger by removing
self fingers 13 and 14 and both cross fingers on VTUNE_Q on each side of every integrator (self
12, cross on VTUNE_Q none, cross on VTUNE_F 15). The removed fingers cancel each other in the
differential conductance and both sit on VTUNE_Q, so the Q authority (12 fingers) and the net
negative conductance (3 fingers) are unchanged. The node's common-mode conductance falls from 31
to 27 fingers. The dummy gates of the gate-load equalisation in ladder_bpf follow the finger, and
the Hughes capacitors grow from 5 to 5.47 um wide with the main pair's Cgd.

Attempt 2 keeps the finger counts of attempt 1 and moves the ratio to nfet 0.66 um and pfet
1.90 um (Hughes capacitors 5.71 um wide), which brings a2/a1 near zero at tt, fs_hot and sf_cold
and to 0.52 /V at ff_cold.

The tuning search moves with the finger. Its extremes in the filter_im3 runs of each design (the
filter_ac runs of attempt 1 found the same values):

.. list-table::
   :header-rows: 1

   * - Design
     - VTUNE_F, VTUNE_Q at ff_cold
     - VTUNE_F, VTUNE_Q at ss_hot
     - VTUNE_Q - VTUNE_F at fs_hot
   * - first design
     - 1.334, 1.374 V
     - 1.889, 1.907 V
     - -0.084 V
   * - attempt 1
     - 1.330, 1.359 V
     - 1.924, 1.928 V
     - -0.095 V
   * - attempt 2
     - 1.327, 1.349 V
     - 1.933, 1.928 V
     - -0.107 V

Every design keeps both pins inside 1.30 to 1.98 V, but none keeps 50 mV from both ends. VTUNE_F at
ff_cold is 30 mV (attempt 1) and 34 mV (first design) above the bottom. The spread of the search,
from the lowest to the highest pin value, is 0.573 V for the first design, 0.598 V for attempt 1 and
0.606 V for attempt 2, against 0.58 V that two 50 mV margins leave. The wider pfet share gives a
finger more gm at ff_cold and less at ss_hot, so it widens the spread. A shift of the MIM value
could centre the first design, but not the attempts.

Fix
---
None within the limits of this work. The first design stays in the cells. Attempt 1 gains 4.0 to
4.9 dB at tt, ff_cold and sf_cold and 1.9 dB at fs_hot, meets the limit at tt, sf_cold and ss_hot
and takes 22.4 mW at tt, but its tuning spreads over 0.598 V on the schematic. Both pins must keep 50 mV from each end of 1.30 to 1.98 V at
the five corners, which leaves 0.58 V, so attempt 1 cannot be centred and was not kept. Attempt 2
widens the spread to 0.606 V. The first design spreads the two pins over 0.575 V (1.345 to
1.920 V) in the CI run with the extracted resonator, and the MIM value places it within 5 mV of
the margins (note "Tuning margin").

Other rows of attempt 1 were run with ``signoff sim`` on the schematic at the corners below, before
it was set aside. Rows and corners not listed were not run for it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - filter_ac
     - all five
     - every row met, tune_f 1.330 to 1.924 V, tune_q 1.359 to 1.928 V
   * - filter_im3
     - all five
     - sink_headroom at least 0.74 V (ff_cold)
   * - filter_tran
     - tt
     - power 22.4 mW, function_tt -6.22 dB, function 34.3 dB, startup 0.13 dB
   * - filter_noise
     - fs_hot
     - 244.6 uV
   * - ota
     - tt
     - integrator_phase 0.22 mrad, cubic_per_v2 -0.147 /V2 (-0.229 /V2 before)
   * - unit
     - tt
     - unit_ratio 20.0
   * - pin_grid
     - sf_cold
     - pin_square_latch 0.161 V, pin_square_wells 0.385 V
   * - resonator
     - sf_cold
     - resonator_f0 49.997 MHz
   * - filter_step
     - ff_cold
     - stability -48.6 dB
   * - test_mode
     - ff_cold
     - test_peak 49.79 MHz, test_peak_level 8.05 mV, test_edge 7.07 dB

Status
------
The row is still missed and stays in the pending list with the first design's figures: -22.0 dBc
at ff_cold, -27.4 dBc at fs_hot, -28.2 dBc at sf_cold and -29.8 dBc at tt on the schematic, met
only at ss_hot. The figures of the extracted resonator are in the README. In the breakdown the
ff_cold products are mostly the common-mode path (8.6 dB on the next integrator) and the fs_hot
products mostly the node's own conductance at a negative VTUNE_Q - VTUNE_F. A finger ratio that
lowers a2/a1 at ff_cold also widens the tuning spread, so sizes alone cannot serve both rows.

Both sources need a change of the architecture rather than of sizes. A common-mode loop on every
node pair, sensing the pair's average through a linear divider and correcting it against VCM, would
hold the node common mode at 1 and 100 MHz and remove the common-mode path. Adding self and cross
fingers in equal numbers raises the common-mode conductance without changing the differential one,
but one more pair on each side of every integrator costs about 4% of the power, and 1.6 mW is left.
The self and cross cubic terms cancel only near VTUNE_Q = VTUNE_F, so a Q control that leaves the
supply of the self fingers at VTUNE_F (a separate tunable loss on each node) would remove the
node-side term at fs_hot. None of these was built or run, and each would need its own design review.
