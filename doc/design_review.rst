Design review
=============

The plan was reviewed before design work, a second set of cases was raised against the specification
and the plan later, the first circuit was reviewed as netlists and runs (cases R13 to R16), and a
half-width trim finger of the fixed cross pair was read against the specification and the plan
before it was drawn (cases T1 to T5). The capacitor trim was planned from a run of the specification
as built (cases R17 to R22), and the changes made while building it were read by one fresh reviewer
against the specification and the plan (cases D1 to D4). A raise of the trim code for a fast PMOS
and a block bench for the detector were read by one fresh reviewer against the specification and
the plan before they were built (cases E1 to E8). Cases F1 and F2 are planted faults in the
detector and in the Hughes compensation. Cases G1 to G3 came up while the whole core was drawn. The on-chip tuning was planned from a run of the drawn core and read by one reviewer against the whole plan (cases R23 to R28). Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Figures come from the ``signoff sim`` or ``signoff run`` runs
named in the last column, on the schematic until the resonator was drawn and on the extracted
resonator after that.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 0 dB passband gain the integrators' third-order currents, raised by the resonator Q,
       give about -26 dBc of IM3 at tt and -22 dBc at ff_cold.
     - Serious
     - The input transconductor equals the termination (2 units), for -6.02 dB and half the swing
       on every node. The row is still missed at every corner run so far (note "Two-tone
       intermodulation"), and stays in the pending list.
     - filter_im3 at every corner (row im3), filter_tran gain_db at tt (row function_tt), and the
       cubic term of one integrator at the tuned VTUNE_F in the ota bench.
   * - R2
     - Tuning Q on resonator A alone copies A's loss error onto B and C and fails the mismatch rows.
     - Serious
     - The Q step tunes VTUNE_Q on the assembled filter's gain at 50 MHz, the average loss of the
       three resonators.
     - filter_ac over 20 mismatch samples (rows bw_mismatch, ripple_mismatch,
       group_delay_mismatch, tune_f_mismatch, tune_q_mismatch). The stand-alone bandwidth of B and
       C is not printed, because only B and C have test switches.
   * - R3
     - Unequal unit outputs on the X1 nodes (6, 2 and 4) over-compensate B and under-terminate C.
     - Serious
     - Dummy units with inputs on VCM bring every X1 to six unit outputs. Gate loads, the detector
       and the 100 fF output load are copied onto the other X1 nodes.
     - filter_ac's unit_go_us, ripple_db and gain_db at every corner.
   * - R4
     - The search can walk VTUNE_Q into the common-mode latch, and a metastable balanced operating
       point hides it.
     - Serious
     - The Q inverters are now only half of the node's common-mode conductance (see case 1 below).
       Every operating point of every bench starts from a latched common mode (nodesets), so a
       latch is found. Every trial checks the node common modes against VCM.
     - pin_grid at every corner: both pins stepped over 1.30 to 1.98 V (rows pin_square_latch and
       pin_square_wells), and the power-up of filter_tran with VTUNE_Q held at zero for the first
       100 ns (row startup).
   * - R5
     - The AC magnitude cannot see the sign of the loss, so a mirror network passes every AC row.
     - Serious
     - The search counts a negative group delay as too little loss, and fails a final setting
       whose group delay is not positive, for A alone and for the filter.
     - gd_ns in filter_ac at every corner and under mismatch (rows group_delay and
       group_delay_mismatch). A planted cross-wired termination unit is not caught by these rows,
       because the Q search restores the average loss (case 4 below), and row resonator_q catches
       it.
   * - R6
     - The bottom of the VTUNE_F range has no margin at fs_hot.
     - Serious
     - Superseded: with one-finger inverters the tuning range did not cover the corners at all, and
       the finger was widened (note "Finger width and the tuning range"). The lowest tuned VTUNE_F is now at
       ff_cold.
     - vtune_f of filter_ac and of the resonator bench at every corner (rows tune_f and
       resonator_tune_f).
   * - R7
     - A narrow unit has other corner shifts than the wide integrator devices.
     - Serious
     - Every inverter is the same one-finger cell, and an integrator is 20 of them.
     - filter_ac's gm_ratio at every corner (row unit_ratio).
   * - R8
     - A dead or reversed detector can still put its maximum near 50 MHz.
     - Serious
     - The readout fails unless the largest level lies inside the sweep and the curvature is
       negative. Rows hold both end levels at least 2 dB down and the peak level above 2 mV. The
       level with no tone is subtracted first.
     - test_mode at every corner (rows test_peak, test_peak_level and test_edge), and the
       measurement's tests with flat, reversed and dead detectors. The planted unbiased detector
       is case F1.
   * - R9
     - A model fed a tuned frequency agrees with the transistors by construction.
     - Serious
     - The model takes block parameters at the search's pin voltages, never a frequency.
     - The model bench (row model_fc at tt, stretch row model_fc_corners at every corner) runs the
       search, then the blocks at the pins and node common modes it found. The planted Hughes
       fault (case F2) moves the model's integrator phase figures.
   * - R10
     - The Hughes capacitor is in depletion and spreads about 16% over corners.
     - Minor
     - Sized from the kit's C-V at its bias. With native followers the gate sits near the well.
     - ota bench at every corner: phase_mrad (row integrator_phase) and cff_residue_ff.
   * - R11
     - sf and fs are skewed the other way in the lvt models, and follower headroom is worst at
       ff_cold.
     - Minor
     - The corner table names what each corner stresses. Followers are native devices
       (note "Follower headroom").
     - sink_vds_min_v in filter_im3 at every corner (row sink_headroom).
   * - R12
     - The noisiest corner is fs_hot, not ss_hot.
     - Minor
     - The noise budget is held at fs_hot.
     - filter_noise at every corner (row noise).
   * - 1
     - VTUNE_Q scales self and cross common-mode inverters together, so it barely moves the node
       loss, and the gain spread over corners cannot be tuned out.
     - Serious
     - Self wider than cross on VTUNE_Q, and fixed cross-coupled inverters on VTUNE_F for the
       negative conductance (note "Q tuning authority"). The Q window is -0.20 to +0.20 V.
     - vtune_q of filter_ac at every corner, and ripple and bandwidth at every corner.
   * - 2
     - A bench or mismatch sample can pass with its tuning outside the pins' range.
     - Serious
     - The tuning voltages of the resonator bench and of every mismatch sample have rows of their
       own on the pin's range.
     - rows resonator_tune_f, resonator_tune_q, tune_f_mismatch and tune_q_mismatch.
   * - 3
     - Pin settings that the port table allows (VTUNE_Q low with VTUNE_F high, or VTUNE_F ramped
       first) latch the common mode and forward-bias the Q inverters' drains.
     - Serious
     - Half of the common-mode conductance is on VTUNE_F, so no pin rule is needed if the square
       of both pins is latch-free.
     - pin_grid at every corner (rows pin_square_latch and pin_square_wells), and filter_tran's
       staged power-up.
   * - R13
     - VTUNE_Q sits 2 mV inside its range at ff, 85 C and 1.62 V with low passives, and VTUNE_F
       34 mV above the bottom at ff_cold.
     - Serious
     - The MIM halves are 40.75 um on the extracted resonator. VTUNE_Q keeps 50 mV at the five
       corners, VTUNE_F ends about 5 mV past its margin at ff_cold because more capacitance would
       take the power at tt past 24 mW, and every pin keeps at least 18 mV at the corners and
       crossings (VTUNE_Q 1.319 V at ff, 85 C, 1.62 V). A half-width trim finger took the crossing below 1.30 V and was not kept (note
       "Tuning margin").
     - rows tune_f_margin (listed in signoff/pending) and tune_q_margin on filter_ac at every
       corner, and ``make crossings`` (record "Crossings").
   * - R14
     - The integrator's static cubic is not the main source of the two-tone products.
     - Serious
     - None within sizes. The ota_im3 testbench splits one integrator's products: the common-mode
       path leads at ff_cold, the node's own conductance at fs_hot. Two finger ratios gained up to
       4.9 dB but widened the tuning spread past the margins of R13, so the first finger is kept
       and the row stays pending (note "Two-tone intermodulation").
     - ``make im3-breakdown`` at tt, ff_cold and fs_hot, and filter_im3 at every corner (row im3).
   * - R15
     - unit_ratio is 20.000 at every corner by construction, so the row cannot fail there.
     - Minor
     - The row is kept, and the same limit is held under mismatch.
     - row unit_ratio_mismatch, filter_ac's gm_ratio over 20 samples at tt.
   * - R16
     - Power at ss_hot is about twice that of tt (46.7 against 23.5 mW in the CI run), because the
       slow corner tunes VTUNE_F high.
     - Minor
     - No fix, since the specification sets power at typical. filter_tran's p_mw at every corner is
       recorded in the README as a figure for the supply design.
     - filter_tran at every corner, as printed by the CI run.
   * - 4
     - A termination unit wired as a cross-coupled pair passes every filter_ac row, because the Q
       search raises VTUNE_Q and restores the average loss of the three resonators.
     - Serious
     - Resonator A's own Q in test mode, after the whole filter's tuning, is held to 8.5 to 11.5
       (9.9 to 10.2 at the corners and crossings on the schematic, 29.5 with the fault at tt).
     - row resonator_q, and the planted fault tests/faults/cross_termination.patch.
   * - T1
     - The kit's older KLayout deck (sky130A.lydrc) flags MIM plates over 40 um by its rule capm.6,
       and the kit's Magic generator stops at 30 um. The plates are 40.75 um.
     - Minor
     - None. The deck that sign-off runs (sky130A_mr.drc) and Magic's full rules have no such limit,
       and both pass. Splitting each half into two plates of about 29 um is the fallback.
     - drc of signoff/resonator.toml.
   * - T2
     - VTUNE_F keeps only a few mV beyond its 50 mV margins at ss_hot and ff_cold, so 0.35% more
       node capacitance than the extraction would cross the margin at ss_hot.
     - Minor
     - None within the devices: the spread of VTUNE_F is set by the transistor and capacitor
       corners. The power limit at tt then set the MIM value, and VTUNE_F at ff_cold ends 45 mV
       from the bottom of its pin (note "Tuning margin").
     - rows tune_f_margin and tune_f at every corner, on the extracted resonator.
   * - T3
     - The scratch runs that chose the trim covered ss_hot, ff_cold and fs_hot only.
     - Minor
     - The crossings were run for the trim as well, and showed VTUNE_Q at 1.292 V at ff, 85 C and
       1.62 V, so the trim was not kept.
     - ``make crossings`` and filter_ac at the five corners in the CI run.
   * - T4
     - The half finger sits in other model bins than the whole finger, so it is not exactly half a
       finger over corners.
     - Minor
     - The trim was not kept (R13).
     - none needed.
   * - T5
     - At the lowest VTUNE_Q that the search visits at ff_cold (dq = -0.20 V) the node's
       common-mode conductance falls to about 1.2 gm_r, below the plan's 1.3 gm_r, with or without
       the trim.
     - Minor
     - None needed, because the latch needs about 1.0 gm_r and the whole square of both pins is
       shown latch-free.
     - pin_grid at every corner (rows pin_square_latch and pin_square_wells).
   * - R17
     - IM3 follows the fingers' overdrive at the tuned point, and with one fixed node capacitor the
       corners of most mobility settle near weak inversion (first design -22.4 dBc at ff_cold).
     - Serious
     - A three-bit capacitor trim on every node pair (cells/cap_trim.spice), the code chosen by the
       search from an overdrive proxy, and a finger of nfet 0.70 um and pfet 1.75 um. In the CI
       run of commit fa6a23d (extracted resonator) IM3 is -33.5 dBc at tt (code 3), -34.5 at
       ss_hot (code 1), -33.8 at ff_cold (code 7), -34.6 at sf_cold (code 4) and -32.4 dBc at
       fs_hot, raised from code 4 (-30.2 dBc in the run of commit 1dd71db) to code 6 (cases E1 to
       E3, note "Two-tone intermodulation", record "Crossings").
     - row im3 (filter_im3 at the five corners), ct_code printed by every tuned bench.
   * - R18
     - A trim that only adds capacitance cannot hold tt and ss_hot inside the pins.
     - Serious
     - The trim is two-sided about tt: the fixed MIM halves are 30.0 um, tt tunes on code 3 and
       ss_hot on code 1. Both pins keep 50 mV from their ends at the five corners (VTUNE_F 1.552 to
       1.735 V, VTUNE_Q 1.505 to 1.771 V in the CI run) and at the four crossings.
     - rows tune_f_margin and tune_q_margin at the five corners, ``make crossings``.
   * - R19
     - Raising tt's VTUNE_F breaks the power limit (about 0.07 mW per mV).
     - Serious
     - tt stays on code 3 near VTUNE_F 1.55 V. At 1.581 V (fixed halves of 31.2 um) filter_tran
       gave 23.8 mW, so the halves were cut to 30.0 um, and the CI run gave 21.8 mW at 1.552 V.
     - row power at tt; power at every corner as a record.
   * - R20
     - A threshold on VTUNE_F alone puts corners and samples on code boundaries.
     - Serious
     - The code is the lowest at which both the predicted VTUNE_F (1.504 V) and the proxy reach
       thresholds half a step below tt's point, and never one above 1.93 V. tt sits at 1.548 V,
       44 mV above its threshold.
     - ct_code and vtune_f at the five corners and under the 20 samples (rows tune_f_mismatch,
       bw_mismatch).
   * - R21
     - The trim's on-state loss pushes VTUNE_Q down, and the self fingers on VTUNE_Q then run below
       the fixed cross pair on VTUNE_F.
     - Serious
     - The switches keep the loss at the top code at 4.7% of the termination at ss_hot and 2.3% at
       tt (row trim_loss, limit 5%), after a first sizing 1.25 times narrower gave 5.95% at
       ss_hot. VTUNE_Q minus VTUNE_F stays within 50 mV at four corners (+0.017 to +0.035 V) but
       is -0.104 V at fs_hot, at every code, because the node's output conductance is largest
       there. One cross finger more moves every corner by about 80 mV, so no count holds all five
       within 50 mV. With 16 cross fingers fs_hot came to -0.03 V and its IM3 did not improve
       (-29.8 against -30.1 dBc at code 4), so the count stays 15 and row tune_dq stays pending.
     - row tune_dq (filter_ac dq_v) and row trim_loss, at the five corners.
   * - R22
     - Mismatch leaves less bandwidth margin than CI's 20 samples show.
     - Minor
     - The finger's width was changed. The 20 samples of the CI run gave 4.846 MHz at worst
       (row bw_mismatch), and 1000 tuned model ladders 4.584 MHz at worst, -8.3% (note "Model
       records").
     - row bw_mismatch; ``make model-montecarlo``.
   * - D1
     - The node's common-mode conductance is 27 fingers (1.35 gm_r) with 12 self and 15 cross
       fingers, below the plan's 1.55 gm_r.
     - Minor
     - None needed. The reviewer's common-mode loop gain stays below 0.76 over the whole square of
       both pins at every corner and at ss, -20 C, 1.62 V (about 0.45 at VTUNE_Q = VTUNE_F).
     - pin_grid at every corner (row pin_square_latch).
   * - D2
     - The off bits' DC paths (two nfet_01v8 of 0.42 x 8 um in series, gates on VDD) measure 102 to
       200 kohm over the corners, not 250 kohm, so code 0 loses 4.5 to 11% of the termination.
     - Minor
     - None. The loss is absorbed by VTUNE_Q and printed by filter_ac (trim_loss_off_pct, 4.3% at
       tt), and VTUNE_Q minus VTUNE_F stays within 50 mV at every corner but fs_hot. A poly path of
       1 Mohm would take about 3000 squares of res_high_po per inner node.
     - filter_ac's trim_loss_off_pct at the five corners.
   * - D3
     - VTUNE_Q minus VTUNE_F cannot stay within 50 mV at every corner (see R21).
     - Minor
     - As R21. The reviewer's model shows the node's cubic term at fs_hot almost unchanged between
       0 and -0.10 V, which the run with 16 cross fingers confirmed.
     - row tune_dq, row im3 at fs_hot.
   * - D4
     - A .nodeset on a net that the netlist lacks is ignored with a warning, so a run of the
       schematic resonator (``--schematic``) loses the start of the trim's inner nodes.
     - Minor
     - The extracted banks, drawn as wide fingers, converge without nodesets at every corner and
       code, so the filter decks and resonator_alone set none on them. Runs with ``--schematic``
       fall back to gmin stepping at ff_cold, which converges but is slow (note "Trim switches in
       simulation").
     - every filter bench on the extracted resonator.
   * - E1
     - The dq floor of -50 mV is a budget, not the point where IM3 crosses its limit, so a part
       between -40 and -50 mV, or a fast corner at another temperature, could fail unraised.
     - Major
     - Runs at fs 27 C, fs 55 C, fs -20 C, tt 85 C and ff 85 C (note "Two-tone intermodulation")
       found fs at 27 C failing (-30.4 dBc) with dq at -0.016 V. The floor moved to -0.03 V, and a
       second reading, VTUNE_F minus VCM below 0.69 V, raises the code too. In the CI run of
       commit fa6a23d the 20 samples at tt read dq of +0.017 to +0.023 V and VTUNE_F minus VCM of
       0.709 to 0.727 V, and none was raised.
     - row im3 at the five corners, filter_im3 at the extra corners, tests/test_tune.py.
   * - E2
     - The raise leaves fs_hot about 0.7 dB inside the limit, and the ff 85 C crossing at the top
       code, where the trim's loss is largest, was not measured.
     - Major
     - Measured with the raise: fs_hot on code 6 at -32.4 dBc, and -32.29 to -32.59 dBc over five
       mismatch samples there, ff 85 C on code 7 at -33.4 dBc with VTUNE_Q minus VTUNE_F at
       -0.084 V. The margin at fs_hot stays thin.
     - row im3 at fs_hot, filter_im3 at fs_hot over five samples, record "Crossings".
   * - E3
     - The raised code comes from step 0's square-law fit, which underestimates VTUNE_F at the
       upper codes, so a raise could land past 1.93 V.
     - Major
     - After the raised code's first tuning, a VTUNE_F above 1.93 V brings the code down by one and
       A is tuned again, once. Only the first dq and source-gate reading decide the raise.
     - tests/test_tune.py (a pin law whose fit underestimates the top codes), rows tune_f_margin
       and tune_q_margin.
   * - E4
     - After the raise fs_hot runs near 1.84 V at the most gm of any corner, so the VTUNE_F pin
       carries its largest current there.
     - Minor
     - The pin current and the power at fs_hot are printed (ct_proxy times the code's capacitance,
       and filter_tran's p_mw). The pin's strap is drawn with the whole core.
     - filter_tran at fs_hot (record).
   * - E5
     - With the sink off, the detector's hold node could act as a peak hold and read a level as
       large as the biased detector's, so a minimum alone might pass the fault.
     - Serious
     - Run with the patch applied: the level reads -0.017 to -0.012 mV at the five corners, because
       the followers cannot charge 2 pF within the bench's 800 ns without sink current. The bench
       also steps the tone down and prints the level after the step.
     - row detector_level, fault entry detector_unbiased.
   * - E6
     - The block bench's tone must match what A.X1 carries in test mode.
     - Major
     - 100 mV peak differential, then 64 mV (the band edges), on the bias block's VCM with VTUNE_F
       at both ends of the tuned window (1.35 and 1.93 V), the worse printed.
     - detector bench at the five corners.
   * - E7
     - A fault caught on a block bench shows that bench sees it, not that test mode would reject the
       part.
     - Major
     - The patch sits inside the rectifier cell, so the filter carries it too, and its test mode
       figures (0.47 mV at tt) stay recorded in the note "Planted faults".
     - row test_peak_level, note "Planted faults".
   * - E8
     - A minimum fitted just below the worst corner has no known margin, and follower mismatch moves
       the detector's gain.
     - Minor
     - The row takes the test mode's own 2 mV minimum on the 100 mV tone (5.26 mV at fs_hot), with
       a second row over 20 mismatch samples.
     - rows detector_level and detector_level_mismatch.
   * - F1
     - The detector's sink left unbiased (xsink_p's gate on VSS in place of NBIAS) leaves test mode
       with almost no level.
     - Serious
     - Planted as tests/faults/detector_unbiased.patch. The peak level falls to 0.47 mV at tt and
       1.13 mV at ff_cold, below the 2 mV of row test_peak_level, and the detector bench reads
       -0.017 to -0.012 mV (note "Planted faults").
     - row detector_level and the fault entry detector_unbiased, row test_peak_level.
   * - F2
     - A Hughes capacitor tied to the follower of its own phase adds to the main pair's Cgd instead
       of cancelling it, and LVS cannot see the slip when the layout carries it too.
     - Serious
     - Row integrator_phase holds the integrator's phase at 50 MHz within 2 mrad. Planted in the
       schematic and the layout script alike, it gives -2.36 mrad at tt and -2.59 mrad at ff_cold,
       and it turns the model's integrator phases from +0.88 and +0.34 mrad to -1.75 and
       -2.27 mrad at tt (note "Planted faults").
     - row integrator_phase (ota bench), and the fault tests/faults/hughes_own_phase.patch, built
       with ``make -B build/gds/resonator.gds build/gds/ladder_bpf.gds``.
   * - G1
     - The gate-load dummies on A.X1 and C.X1 were wired in the schematic with the node on the drain
       and the gate on the rail, so they loaded the nodes with an off drain junction in place of a
       finger gate, and the drawn rows did not match them.
     - Minor
     - The node is on the gate, as the rows draw it (note "Gate-load dummies wired as drain
       loads").
     - lvs of signoff/core.toml.
   * - G2
     - Once the core is drawn, every filter bench simulates its extraction, which hides the
       resonator's own layout from the configuration, so the row resonator_f0 (cell resonator)
       finds no bench that holds the resonator.
     - Minor
     - Resonator A in its place in the extracted core stands in as project row resonator_f0_core,
       and resonator_f0 is open in signoff/pending with a reason that starts with 'tool:'.
     - row resonator_f0_core (resonator bench).
   * - G3
     - The core adds about 300 fF a side of routes and switch wiring to every X1, which the model's
       30 fF estimate did not carry, so its centre frequency came out 0.9% above the transistors'.
     - Major
     - The model bench reads the extracted core's capacitors and adds what the core carries beyond
       each resonator's own extraction (note "Core layout").
     - row model_fc and tests/test_wiring.py.
   * - R23
     - The bench resonator instantiated only the core, whose layout holds the resonator flattened,
       so the row resonator_f0 (cell resonator) found no bench that holds the resonator, and its
       'tool:' reason did not hold.
     - Serious
     - The bench resonator instantiates the resonator itself with the units and loads of A's
       place, on the resonator's own extraction, and A in the core moved to the bench
       resonator_core (rows resonator_f0_core, resonator_q). The core's route load on A.X1 in the
       place is the extraction's 300 fF a side.
     - row resonator_f0 at the five corners and the four crossings (record "Crossings").
   * - R24
     - The code rule bounded VTUNE_F and not VTUNE_Q: at a slow cold point dq of +0.039 V put
       VTUNE_Q at 1.955 V on the top code.
     - Major
     - The search lowers the code by one when VTUNE_F plus the first dq passes 1.93 V, and tune_seq
       does the same on F plus DQ. Without the pin-current proxy ss_hot and sf_cold miss -32 dBc,
       so the proxy stays in the benches' search and the logic runs the part of the rule that
       needs only its codes (note "Code rule of the on-chip tuning").
     - tests/test_tune.py (a VTUNE_Q past the ceiling lowers the code), rows tune_q_margin and im3,
       the logic bench.
   * - R25
     - A Q step on the minimum of A's level with C shorted fails at tt and under mismatch.
     - Serious
     - The Q bisection compares C's detector with the input detector behind a 2:1 divider, with
       both shorts released, as the benches' step 2 sets the gain at 50 MHz.
     - the logic bench with each resonator's loss drawn from the mismatch budget; autotune at tt.
   * - R26
     - DAC ladders on a fraction of VDDH turn the rule's thresholds and the tuned pins into
       fractions of VDDH.
     - Serious
     - tune_ref, a bandgap on VDDH with its start-up, buffers both ladder ends to 1.20 and 1.98 V
       (note "Tuning reference").
     - rows reference_stability, reference_startup and the tune_ref drift over VDDH at the five
       corners.
   * - R27
     - The slope of A's level is no guide far from its peak, and the tone was half the figure
       planned.
     - Serious
     - 90 fF of injection, a coarse scan up from code 0 that stops where A passes the input
       detector's level, and a window from one coarse step below the stop to three above it,
       because the scan always stops below the peak (note "Window of the first F bisection").
       FAIL also rises when a bisection ends within 2 codes of its window.
     - the logic bench, with runs from far off and FAIL cases; autotune at tt.
   * - R28
     - A 5 ohm regulator lets the filter's own supply current at f2 - f1 and near 100 MHz make IM3.
     - Major
     - The regulator's output impedance at 1 MHz is 0.15 to 1.12 ohm at 1.35 and 1.93 V (note
       "Tuning regulator"), and the IM3 bench runs with the reference, DACs and regulators in place.
     - row autotune_im3 with im3_diff_db printed against the same run on the bench's pins.
   * - R29
     - With AUTO high the pins' 13.4 mA was paid at VDDH: 54.8 mW at tt.
     - Serious
     - Pins below 0.9 VDD run from VDD; 28.8 mW remains (note "Power with AUTO high").
     - rows power_auto, tune_supply_change.
