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
None of the two finger attempts kept both pins within their margins with one fixed node
capacitor. The first design stayed in the cells until the capacitor trim, described below, took up
the spread of gm per finger over the corners.

Capacitor trim
--------------
The two-tone products follow the fingers' overdrive at the tuned point, so the trim lets each corner
tune at a VTUNE_F that gives its fingers about tt's overdrive. Every node pair of the three
resonators carries a three-bit bank (one unit of about 12% of tt's node capacitance per code step),
the search picks the code from the VTUNE_F pin's current per unit of node capacitance and from
VTUNE_F (README, "Tuning"), and the finger is the one of attempt 1 (nfet 0.70 um, pfet 1.75 um),
with 12 self fingers, no cross fingers on VTUNE_Q and 15 cross fingers on VTUNE_F a side. The fixed
MIM halves are 30.0 um, which puts tt on code 3 at VTUNE_F 1.548 V.

``signoff sim signoff/ladder_bpf.toml filter_im3`` at the five corners, extracted resonator with its
banks, each run with its own search:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - VTUNE_F, VTUNE_Q
     - filter_im3.im3_dbc
   * - tt
     - 3
     - 1.548, 1.569 V
     - -33.4 dBc
   * - ss_hot
     - 1
     - 1.594, 1.612 V
     - -34.2 dBc
   * - ff_cold
     - 7
     - 1.585, 1.603 V
     - -33.8 dBc
   * - sf_cold
     - 4
     - 1.733, 1.768 V
     - -34.6 dBc
   * - fs_hot
     - 4
     - 1.604, 1.500 V
     - -30.1 dBc

These runs had the trim switches at 40, 80 and 160 um. With the switches at 50, 100 and 200 um,
the CI run of commit 1dd71db gave -33.5, -34.5, -33.8, -34.6 and -30.2 dBc on the same codes, and
the crossings record gave -31.2 dBc at ff, 85 C, 1.62 V (code 5), the other fast PMOS at 85 C.
Power at tt is in the README's results. An earlier cut with fixed halves of 31.2 um tuned tt to
1.581 V on code 3 and gave -34.1 dBc there, but 23.8 mW.

The fast PMOS at 85 C
---------------------
fs_hot is the one corner that misses. Scratch runs of filter_im3 at fs_hot with the code forced,
on the extracted resonator of the 31.2 um cut (codes 5 and 6) and of the kept cells (code 4):

.. list-table::
   :header-rows: 1

   * - Code
     - VTUNE_F, VTUNE_Q
     - filter_im3.im3_dbc
   * - 4
     - 1.604, 1.500 V
     - -30.1 dBc
   * - 5
     - 1.758, 1.653 V
     - -31.7 dBc
   * - 6
     - 1.876, 1.768 V
     - -32.7 dBc

Only VTUNE_F moves it, by about 1 dB per 0.1 V. Scratch runs of the schematic at fs_hot on code 4
(-29.2 dBc at 1.535 V as built) took the candidates out one at a time, and none moved the products
by more than the change of VTUNE_F explains: without the Hughes capacitors -29.3 dBc, without the
detector and its dummies -29.2 dBc, with no junctions on the trim switches -29.1 dBc, with a finger
of nfet 0.80 um and pfet 1.60 um -28.4 dBc at 1.485 V. On the extracted resonator, 16 cross fingers
on VTUNE_F brought VTUNE_Q minus VTUNE_F from -0.104 to -0.03 V and gave -29.8 dBc against
-30.1 dBc.

The products therefore come from the fingers themselves. Every inverter sits at its trip point, so
its PMOS has a source-drain voltage equal to its source-gate voltage and keeps out of triode by its
threshold plus the part of the overdrive that velocity saturation spares. At fs_hot the PMOS
threshold is the lowest of all corners (fs and 85 C), and the node common mode sits at 0.95 V, so
at VTUNE_F 1.60 V the PMOS has about 0.25 V of saturation margin for a 55 mV swing. A narrower PMOS
lowers the trip point but needs the same gm, and leaves the margin where it was. A higher VTUNE_F
widens the margin, so the corner meets -32 dBc from about code 6 (1.88 V), where the code rule does
not take it, because fs_hot's proxy is the highest of the five corners (1.60 mA per step against
tt's 1.18) and its VTUNE_F passes its threshold on code 4.

Code raise for a fast PMOS
--------------------------
The search now raises the code by two, within the ceiling of step 0's prediction, when the
first pass marks a fast PMOS. Two readings do that, both free in the search: VTUNE_Q minus
VTUNE_F from the first step 2 below -0.03 V, and VTUNE_F minus VCM (the PMOS source-gate voltage
at the trip point, VCM from the replica inverter) below 0.69 V at the first step 1's answer. If
the raised code then tunes VTUNE_F past 1.93 V, the code comes down by one and A is tuned again.
The table gives both readings at the code of the unchanged rule, from filter_ac and filter_im3
runs of ``signoff sim`` on extra corners beside the five (fs, tt and ff at other temperatures
and supplies) on the extracted resonator, before the raise was added and after it:

.. list-table::
   :header-rows: 1

   * - Corner
     - dq
     - VTUNE_F - VCM
     - Code, VTUNE_F
     - IM3 without the raise
     - Code, VTUNE_F, IM3 with it
   * - tt, 27 C
     - +0.021 V
     - 0.716 V
     - 3, 1.552 V
     - -33.5 dBc
     - not raised
   * - tt, 85 C, 1.62 V
     - -0.017 V
     - 0.719 V
     - 3, 1.602 V
     - -33.2 dBc
     - not raised
   * - fs, -20 C, 1.98 V
     - +0.015 V
     - 0.703 V
     - 6, 1.640 V
     - -33.2 dBc
     - not raised
   * - fs, 27 C, 1.8 V
     - -0.016 V
     - 0.624 V
     - 3, 1.530 V
     - -30.4 dBc
     - 5, 1.736 V, -33.2 dBc
   * - fs, 55 C, 1.98 V
     - -0.053 V
     - 0.635 V
     - 4
     - not run
     - 6, 1.769 V, -32.7 dBc
   * - fs_hot
     - -0.103 V
     - 0.646 V
     - 4, 1.609 V
     - -30.2 dBc
     - 6, 1.836 V, -32.4 dBc
   * - ff, 85 C, 1.62 V
     - -0.073 V
     - 0.685 V
     - 5, 1.557 V
     - -31.2 dBc
     - 7, 1.763 V, -33.4 dBc

dq alone misses fs at 27 C, and the source-gate voltage alone would put ff at 85 C 5 mV from
its floor, so either one raises the code. In the CI run of commit fa6a23d the 20 mismatch samples
at tt read a source-gate voltage of 0.709 to 0.727 V, at least 19 mV above the floor, and dq of
+0.017 to +0.023 V, and none was raised. A tt part that were raised would lose nothing but power.
The raise leaves dq itself near -0.1 V at fs_hot, so the row tune_dq stays missed there, and it
costs power where the specification sets none (fs_hot 50.8 mW against 30.3 mW on code 4).
``signoff sim signoff/ladder_bpf.toml filter_im3 --corner fs_hot --samples 5`` on commit 9a3ce39
raised all five mismatch samples to code 6 and gave -32.29 to -32.59 dBc (-32.38 dBc nominal).

Status
------
The row im3 is met at the five corners in the CI run of commit fa6a23d: -33.5 dBc at tt, -34.5 at
ss_hot, -33.8 at ff_cold, -34.6 at sf_cold and -32.4 dBc at fs_hot on the raised code 6, and at
the four crossings (record "Crossings"). fs_hot keeps the least margin, 0.4 dB nominal and 0.3 dB
over five mismatch samples.
