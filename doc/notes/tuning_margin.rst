Tuning margin
=============

Failure
-------
Both tuning pins must keep 50 mV from each end of their 1.30 to 1.98 V range at the five corners,
so that layout, mismatch and ageing do not push the search outside the pins. With the finger counts
of the first circuit (self 14, cross on VTUNE_Q 2, cross on VTUNE_F 15 per side) the CI run of the
schematic left VTUNE_F at 1.334 V at ff_cold, and the crossing at ff, 85 C and 1.62 V with low
passives left VTUNE_Q at 1.302 V. The drawn resonator added about 0.33 pF across each node pair,
which raised VTUNE_F at ss_hot to 1.950 V before the MIM halves were shrunk to 40.4 um.

Cause
-----
VTUNE_F spans about 0.57 V from ff_cold (fast devices, low capacitors) to ss_hot (slow devices, high
capacitors), against the 0.58 V that the two margins leave, so the MIM value alone places it with
only 5 to 7 mV to spare at both ends. VTUNE_Q follows VTUNE_F with an offset that the loss balance
sets: the Q pin raises the loss of the self fingers until it matches the fixed cross pair on
VTUNE_F less the output conductance of the node. That output conductance, in fingers of
transconductance, is about 2.1 at ff_cold and 2.8 at ss_hot (the unit bench's go_us over gm_us),
so with whole fingers VTUNE_Q - VTUNE_F changes sign between the two corners. One cross finger more
or less moves VTUNE_Q by about 90 mV at ss_hot and 60 mV at ff_cold, more than the window allows.

Fix
---
The fixed cross pair on VTUNE_F is 14 whole fingers and one half-width finger (nfet 0.42 um, pfet
0.70 um, cell finger_half) per side, and the MIM halves are 41.1 um. Scratch runs of filter_ac
with the extracted resonator (``signoff sim``, MIM halves 41.1 um, the half finger first added in
the top-level netlist) gave these tuning voltages:

.. list-table::
   :header-rows: 1

   * - Fixed cross pair per side (self, cross on VTUNE_Q)
     - ss_hot VTUNE_F, VTUNE_Q
     - ff_cold VTUNE_F, VTUNE_Q
     - fs_hot VTUNE_F, VTUNE_Q
   * - 15 (14, 2), the first circuit
     - 1.925, 1.939 V
     - 1.354, 1.393 V
     - 1.505, 1.420 V
   * - 14 (14, 2)
     - 1.926, 1.838 V
     - 1.361, 1.337 V
     - 1.509, 1.332 V
   * - 16 (14, 0)
     - 1.926, 1.849 V
     - 1.361, 1.340 V
     - 1.507, 1.353 V
   * - 14 and a half finger (14, 2)
     - 1.925, 1.880 V
     - 1.357, 1.367 V
     - 1.507, 1.373 V

Only the half finger keeps both pins within 1.35 to 1.93 V at all three corners. The project rows
tune_f_margin and tune_q_margin hold that window on filter_ac at every corner. The half finger is a
trim of the loss balance, set by its measured effect on the tuning and not by its count. Its
devices fall in other model bins than the whole finger's, so its share drifts over corners, but a
10% drift moves VTUNE_Q by only 3 to 6 mV. The transconductance ratios remain whole finger counts.
VTUNE_F keeps only 5 to 7 mV beyond the 50 mV margins at ss_hot and ff_cold, because its spread is
set by the devices and the capacitor corners, and 0.35% more node capacitance than the extraction
shows would cross the margin at ss_hot. The hard limit of 1.98 V then still has about 55 mV.

The crossing at ff, 85 C and 1.62 V with low passives still leaves VTUNE_Q below 1.35 V (``make
crossings``, note "Crossings"). There the node's output conductance is near 4 fingers, and a
balance that serves it moves VTUNE_Q at ss_hot above 1.93 V. Holding both would need about twice
the Q fingers, which the 24 mW limit does not allow.
