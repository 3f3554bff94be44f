Planted faults
==============

A planted fault is a patch in tests/faults/ that sign-off applies to a copy of the project, and
its [[fault]] entry names the row that must then fail at some corner. The figures below come from
``signoff sim signoff/ladder_bpf.toml BENCH --corner tt,ff_cold --samples 0`` on a clone with the
patch applied, against the same command on the unpatched project. Every filter bench simulates the
resonator as Magic extracts it from build/gds/resonator.gds (capacitance only) and the other blocks
as schematics. The faults check of the CI run of commit 0c97800 then ran each fault's row at all
five corners and passed 3 of 3 (cross_termination, hughes_own_phase and detector_unbiased).

Since the core is drawn, every filter bench simulates the core's extraction, so a fault in a block
of the core must be planted in the schematic and the layout script alike, and its [[fault]] entry
redraws the core (``make -B build/gds/ladder_bpf.gds``). cross_termination swaps the outputs of one
termination unit of A in cells/ladder_bpf.spice and in row A of layout/gm_unit.py, and
hughes_own_phase rebuilds both the resonator and the core. detector_unbiased needs no layout, because
the detector bench simulates the rectifier's schematic. The core's own configuration plants
coupling_outputs_swapped, the outputs of the coupling unit from A swapped in row B, in the layout
alone, and LVS finds it. The figures below were taken before the core was drawn.

Hughes capacitor on its own phase
---------------------------------
tests/faults/hughes_own_phase.patch puts the channel and well of the Hughes capacitor on OUTN
(xccn) on FOLP in place of FOLN, in cells/nauta_ota.spice and in layout/nauta_ota.py alike. FOLP
follows INP, the input of the main inverter that drives OUTN, so on that side the capacitor adds to
the main pair's Cgd instead of cancelling it. The fault is built with ``make -B
build/gds/resonator.gds``. With the patch, ``signoff run signoff/resonator.toml --only drc,lvs``
passed both checks on the redrawn layout, and the patched schematic against the unpatched layout
failed LVS on the follower nets, so the extracted resonator carries the slip as well. The ota
bench measures the integrator from its schematic at the tuning that the filter search found.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_mrad
     - phase_mrad with the fault
     - cff_residue_ff
     - cff_residue_ff with the fault
   * - tt
     - 0.13
     - -2.36
     - 1.87
     - -34.50
   * - ff_cold
     - 0.25
     - -2.59
     - 3.27
     - -33.65

Row integrator_phase (-2 to 2 mrad) is missed at both corners. With both capacitors on FOLP their
currents into OUTP and OUTN are alike and drop out of the differential output, so the residue with
the fault is exactly the main pair's feed-forward capacitance (cff_main_ff, 34.50 fF at tt) with the
opposite sign. The filter's tuning moved by less than 1 mV on VTUNE_F and about 3 mV on VTUNE_Q.

The model reads the slip through the extracted resonator. ``signoff sim signoff/ladder_bpf.toml
model --corner tt`` on a clone with the patch applied and the layout redrawn, against the same
command on the unpatched project (commit 9ed4b87's design):

.. list-table::
   :header-rows: 1

   * - Model figure or parameter at tt
     - Without the fault
     - With the fault
   * - model_phase_x1x2_mrad
     - +0.88
     - -1.75
   * - model_phase_x2x1_mrad
     - +0.34
     - -2.27
   * - res_c21_ff, res_c12_ff (feed-forward residue)
     - -12.9, +5.0
     - +25.7, -33.4
   * - res_g11_us (node conductance at the found pins)
     - -35.4
     - -23.4
   * - model_fc_mhz, fc_err_pct
     - 49.992, 0.007
     - 49.996, 0.005

The slip's phase error takes loss out of every resonator. The Q search gives it back by raising
VTUNE_Q by about 4 mV, which adds about 12 uS to each node's own conductance, so the model's response
and its agreement with the transistors hardly move. The
integrator phases and the residues in the parameter file are the figures that show the slip.


Unbiased detector sink
----------------------
tests/faults/detector_unbiased.patch puts the gate of the detector's sink xsink_p on VSS in place
of NBIAS in cells/rectifier.spice, so the rectifying pair's source node carries no bias current.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_mv
     - peak_mv with the fault
     - edge_db
     - edge_db with the fault
   * - tt
     - 6.86
     - 0.47
     - 7.32
     - 6.48
   * - ff_cold
     - 7.86
     - 1.13
     - 6.59
     - 5.77

The peak level is below the 2 mV of row test_peak_level at both corners. measure.peak first held
the same limit itself and exited with an error, which signoff takes as a run that could not be
judged and so not as a caught fault. measure.peak now prints its figures and leaves the limits to
the rows, and fails only when no peak can be read (the largest level at an end of the sweep, a
curvature that is not negative, or a level with no dB value). The fault entry detector_unbiased
is judged by row detector_level, whose bench runs the schematic detector and bias block alone in
about 3 s a corner. ``signoff sim signoff/ladder_bpf.toml detector --corner
tt,ss_hot,ff_cold,sf_cold,fs_hot -j 2`` gave a level_large_mv of 5.26 mV (fs_hot) to 8.96 mV
(sf_cold) without the patch, and -0.017 to -0.012 mV on a clone with it applied.

The other detector slip, DETP and DETN swapped at xdet, makes every level negative. The largest
level then lies at the end of the sweep, and measure.peak stops before it prints a figure, so the
row could not be judged and that slip is not planted. The run showed a defect of the test_mode deck
as well: ngspice's compose read the list of negative levels as one difference, so the deck wrote the
sum of the seven levels for every tone (-33.4 mV at tt, -39.2 mV at ff_cold). The deck now keeps
the levels in a list variable and fills the vector element by element.
