Ladder model
============

The model in model/ writes the filter as nodal equations over its six differential nodes A.X1,
A.X2, B.X1, B.X2, C.X1 and C.X2,

.. code-block:: text

   G v + C dv/dt = bg vG + bc dvG/dt

where vG is the differential voltage of the input units' gate pair and the output is C.X1. G holds
every conductance and transconductance and C every capacitance, including the feed-forward
capacitance of each transconductor. Both are assembled from the instance list of
cells/ladder_bpf.spice: the three resonators as 2-ports on their X1 and X2, each with a trim bank
on both nodes, and the 18 gm_unit instances with their input and output crossings. A unit with input sign si and output sign so adds
y11 to its input node, y22 to its output node and si so y21 and si so y12 between them, so a
termination adds y11 + y22 - y21 - y12 to its own node. Every X1 also carries the switch and
detector admittance, the two dummy gates on A and C add one unit input each, and 100 fF per side
of fixed load stands for the driver input or its MIM copy. The wiring that the drawn core adds to
the six nodes, beyond each resonator's own extraction, comes from the capacitors of the extracted
core (model/wiring.py, parameters wire_a1_a1_ff to wire_c2_c2_ff); where the netlist holds no
extracted core, 30 fF per side on every X1 stands for it. The state-space
form follows from the same matrices with A = -C^-1 G, and the response, the noise and IM3 are all
solved from them.

Parameters
----------

The block parameters come from benches/model_blocks.sp, run at the corner, the tuning pins and the
trim code that the transistor filter's search found. The testbench holds every port on VCM and measures at
50 MHz in a differential convention (v = vP - vN, i = iP - iN into the pins), so Y = g + jw c with
g in uS and c in fF. The file is plain "name = value" lines as ngspice echoes them. Lines starting
with "*" are comments, and unknown names are skipped. Any other line, a missing name or a value that is not a finite number is an error.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
   * - res_gIJ_us, res_cIJ_ff
     - drawn resonator, port 1 X1 and port 2 X2
   * - unit_gIJ_us, unit_cIJ_ff
     - gm_unit, port 1 input and port 2 output
   * - x1_g_us, x1_c_ff
     - test switch (off) and detector on one X1
   * - bank_g1_us, bank_c1_ff, bank_g2_us, bank_c2_ff
     - one cap_trim at the code, on the common mode of X1 and of X2
   * - res_noise1_pa, res_noise2_pa, unit_noise_pa
     - output current noise density into X1, X2 and a unit's output, pA/rtHz
   * - res_k3_IJ_ua, unit_k3_21_ua, unit_k3_22_ua
     - cubic coefficient of the DC current into port I against the voltage on port J, uA/V^3

Trim banks
----------

Each resonator carries one cap_trim on X1 and one on X2, all six on the code pins CT2, CT1 and
CT0. benches/model_blocks.sp drives the resonator's code pins at VDD levels on the code that the
search printed (ct_code), so the measured resonator ports already hold both banks. The testbench
also measures one cap_trim on its own, held on the common mode of X1 and then of X2, with the same
code. The model subtracts each bank from the diagonal entry of its port and stamps it on the node
as an element of its own. Every node's total is therefore the measured port, and the bank is
counted once.

The resonator entries are kept as the measurement of the whole cell, rather than a bare core plus
a bank measured apart, because the resonator is the drawn and extracted cell while cap_trim on its
own is the schematic. The bank's own figures set only the split between the two, so the layout's
parasitics of the bank stay in the resonator entries and cannot move the centre frequency.

The bank enters as g + jw c on each node pair, with no feed-forward term, no cubic term and no
noise of its own. The series switches' noise and any bank nonlinearity are part of the resonator's
measured noise and cubic terms. Tuning scales the transconductances and adds conductance, and it
leaves the banks as measured. A Monte Carlo draw perturbs the resonator entries, whose spread over
the samples is that of the whole node, bank included.

At tt the search found code 3. One bank then adds 5576 fF and 12.74 uS on each port, 40% of the
resonator's port capacitance and 2.9% of one termination (two units, 438 uS).

Model bench
-----------

The bench model in signoff/ladder_bpf.toml is a command bench (model/bench.py) with the resonator,
nauta_ota, cap_trim, gm_unit, dishal_switch, rectifier and bias cells. At each corner it runs two ngspice
decks through the sign-off header and netlist, so the resonator is the extracted one:

1. benches/filter_ac.sp, the transistor filter: the tuning search, then the response. It gives the
   pins (vtune_f, vtune_q), the trim code (ct_code), the mean common mode of the three X1 nodes and
   of the three X2 nodes (x1_cm_v, x2_cm_v) and the transistors' centre frequency
   (transistor_fc_mhz).
2. benches/model_blocks.sp at those pins and that code, with every port held on the common mode of
   its nodes. Its figures are written to params.txt in the run folder, under a comment line that
   names the corner, the pins and the code.

The model then reads params.txt, and the bench prints vtune_f, vtune_q and ct_code of the search,
fc_err_pct, the distance of the model's centre frequency from the transistors' in percent of the
latter, and the model's figures. Row model_fc
holds fc_err_pct within 1% at tt, and the stretch row model_fc_corners prints it at every corner.
The bench fails when a deck exits with an error, prints an ngspice error or leaves out a figure
that the next step needs, and when ct_code is not an integer from 0 to 7.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - model_fc_mhz, model_bw_mhz, model_ripple_db, model_atten40_db, model_atten60_db, model_gain_db, model_gd_ns
     - as filter_ac defines them, from v(C.X1) / vG on a 2.5 kHz grid with the -3 dB edges solved
       for
   * - model_phase_x1x2_mrad, model_phase_x2x1_mrad
     - phase error of resonator A's integrators at 50 MHz, the angle of Y21 and Y12 from the real
       axis, positive when the feed-forward residue leads
   * - model_noise_uv
     - output noise from 47.5 to 52.5 MHz, 101 points by the trapezoid rule
   * - model_im3_dbc
     - worse third-order product against the weaker fundamental at C.X1, for tones of 100 mV peak
       at 49.5 and 50.5 MHz behind 50 ohm per side

Noise comes from both ports of every resonator and the output of every unit, dummies included,
taken as white and uncorrelated and shaped by the transimpedance to C.X1. IM3 is one Volterra
step: the linear node voltages at both tones drive every cubic term at 2 f1 - f2 and 2 f2 - f1, and
the currents are solved through the same admittance. The tones reach the gate pair through the
2 pF coupling capacitors, the 20 kohm resistors to VCM and the input units' own y11.

``python3 -m model tests/cases/model_params_tt.txt`` gives these figures from the parameters that
the model bench took at tt in ``signoff sim signoff/ladder_bpf.toml model --corner tt --schematic``
on the cells of commit 9a71424 (VTUNE_F 1.532 V, VTUNE_Q 1.554 V, code 3, X1 at 0.830 V and X2 at
0.831 V, schematic resonator). They are figures of the model, untuned, because the parameters
already carry the tuning of the transistor filter, whose centre frequency in the same run was
49.979 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - model_fc_mhz
     - 50.00
   * - model_bw_mhz
     - 4.939
   * - model_ripple_db
     - 0
   * - model_atten40_db
     - 39.5
   * - model_atten60_db
     - 34.1
   * - model_gain_db
     - -6.02
   * - model_gd_ns
     - 128.6
   * - model_phase_x1x2_mrad, model_phase_x2x1_mrad
     - 0.56, 0.55
   * - model_noise_uv
     - 215
   * - model_im3_dbc
     - -33.7

The record "Model records" compares model version 0.1.0, before the trim, with the transistors at
the five corners. Its parameter files have no bank figures, so version 0.2.0 does not read them.

The specification asks for the model's centre frequency within 1% of the transistor filter's at
typical.

Not modelled
------------

- The common-mode path of IM3. Second-order currents move the node common modes, and the next
  transconductor turns them into third-order products. The note "Two-tone intermodulation" shows
  that this path matters, so model_im3_dbc is the differential share only.
- Noise of the test switches, the detectors and the input network (source, coupling capacitors and
  gate resistors), and any correlation between the two port noise currents of a resonator.
- The input units' reverse transfer from A.X1 to the gate pair.
- The change of output conductance, feed-forward capacitance, cubic terms and noise with the
  model's own tuning. Tuning scales the transconductances and adds conductance only.
- Any other trim code. The model holds the banks at the code of the search and never picks one.
- Cubic terms of the unit's gate port, and frequency dependence of the block parameters away from
  50 MHz other than that of g + jw c.

Tuning and mismatch
-------------------

The model tunes as the production search does. With B.X1 and C.X1 shorted by 2/200 S each, every
transconductance is scaled by one factor until A.X1 has equal gain at 49.9 and 50.1 MHz. The shorts
are then released and one conductance is added to all six nodes until the gain at 50 MHz is
-6.02 dB. Both steps run twice, each by Brent's method with at most 60 iterations inside a bracket
of 0.5 to 2 for the factor and of plus or minus a quarter of one termination for the conductance.
A target outside its bracket, an unstable tuned ladder or a negative group delay is an error.

The Monte Carlo run takes the standard deviation of every parameter over the mismatch sample files
and draws 1000 ladders (seed 20250). Each resonator instance gets its own draw of all four g and c
entries, and each unit instance of its y21 and y22. A draw is added to the block's signed value
before the instance's crossing. A ladder that cannot be tuned is recorded as untuned and counts as
a miss.

Records
-------

.. list-table::
   :header-rows: 1

   * - Command
     - Record
   * - ``python3 -m model.records im3 --out DIR CORNER=PATH ...``
     - DIR/im3_CORNER.csv, IM3 for 10 to 200 mV per tone in 20 steps
   * - ``python3 -m model.records noise --out DIR CORNER=PATH ...``
     - DIR/noise_CORNER.csv, output noise density from 40 to 60 MHz in nV/rtHz
   * - ``python3 -m model.records montecarlo --nominal PATH --out FILE SAMPLE ...``
     - bandwidth and ripple of every tuned ladder, and the worst of each, their spread and the
       misses against the specification's 4.25 to 5.75 MHz and 1.5 dB

Every record begins with a comment line that names the model version and its parameter files. The
IM3 record rises by exactly 40 dB a decade, because the model takes one Volterra step.

The ideal ladder of the prototype element values is tests/cases/model_params_ideal.txt, read with no fixed
load. The model gives 50.00 MHz, 4.996 MHz, 39.19 dB and 33.86 dB at 40 and 60 MHz and 127.4 ns at
50 MHz for it.
