# issladderfilter

issladderfilter is a 50 MHz, 5 MHz-wide sixth-order Butterworth bandpass filter for SKY130, used as
the anti-alias stage in front of an undersampling ADC. It is a fully differential gm-C leapfrog
ladder of three equal gyrator resonators built from Nauta inverter transconductors, with Hughes
feed-forward compensation of the integrators' Cgd. Two supply-like pins tune it: VTUNE_F sets the
transconductance of every integrator and unit, and VTUNE_Q sets the loss of every resonator node.
A three-bit capacitor trim takes up the corners' spread of gm per finger. A Dishal test mode shorts
resonators B and C and reads resonator A's amplitude out through a full-wave detector as a DC level.

With AUTO high the IP tunes itself. A sequencer (tune_seq, SystemVerilog) clocked by the 50 MHz
reference REF injects a tone on the input units' gates, runs Dishal's first step with the filter's
own detectors and a level comparator, picks the trim code and sets both tuning voltages through
9-bit DACs on a bandgap reference and two regulators, which run each pin from VDD while it is below
0.9 VDD and from VDDH above. With AUTO low every pin works as before, and every filter bench tunes the filter from outside with the same method.

The [datasheet](doc/datasheet.rst) is the reference for users of the IP: ports, operating
conditions, the tuning procedure, the electrical characteristics of the last sign-off run and the
characteristic curves.

## Block diagram

```
                          tone_inj (REF, TONE_EN)     input_detector (DETIP, DETIN)
                                 |  90 fF a side          |  2:1 divider
            +---------+      +---------+      +---------+      +---------+
INP/INN --->| 2 units |--->  |  res A  |<---->|  res B  |<---->|  res C  |---> OUTP/OUTN
  (3.2 pF,  +---------+      | X1 | X2 |      | X1 | X2 |      | X1 | X2 |     (C.X1)
   20 kohm)   GP/GN          +---------+      +---------+      +---------+
                              term 2u          couplings:       term 2u
                              detector         1 unit in,       detector (DETCP, DETCN)
                              (DETP, DETN)     2 units out      switch SHORT_C
                              switch (off)     switch SHORT_B
bias: NBIAS (follower sinks), VCM (replica inverter on VTUNE_F)
--------------------------------------- ladder_bpf (drawn core) ---------------------------------

ladder_bpf_auto, AUTO high:
  tune_ref  bandgap on VDDH -> VBOT 1.20 V, VTOP 1.98 V
  tune_afe  F DAC -> regulator -> VTUNE_F    Q DAC -> regulator -> VTUNE_Q
            level comparator: selector, swapped gm integrator, clocked comparator -> CMP
  tune_mux  code and short pins from outside (AUTO low) or from the sequencer (AUTO high)
  tune_seq  (SystemVerilog, on REF) codes, shorts, tone, selector, integrator timing, DONE, FAIL
```

Each resonator is two `nauta_ota` integrators in a loop with a floating MIM pair and a `cap_trim`
bank on each node. Every inverter is the one-finger `finger` cell (nfet_01v8_lvt 0.70 um,
pfet_01v8_lvt 1.75 um, L = 0.35 um), so every coupling and termination ratio is a finger count. An
integrator is 20 main fingers a side, with 12 self fingers on VTUNE_Q and 15 cross fingers on
VTUNE_F, and a unit is one finger a side.

The trim bank switches three binary bits of MIM capacitance onto its node pair (one 29.5 um unit a
side for bit 0, two for bit 1, four for bit 2), each through an NMOS series switch and two NMOS
switches to VSS. One step of the code CT2..CT0 adds about 12% of tt's node capacitance to every
node of the three resonators. The tuning search picks the code, so that the corners of high
mobility tune at a higher VTUNE_F, where the fingers run at more overdrive and the two-tone
products are lower, and the slow corners at a lower one. The note "Trim switches in simulation"
covers the switches' drawing and the operating point.

## Layout

The resonator is drawn by layout/resonator.py (klayout.db): the two integrators as mirror images side
by side, each node's fixed MIM pair (two 30.0 x 30.0 um cap_mim_m3_1 halves in antiparallel) above
and below its integrator, and the X1 and X2 trim banks (layout/cap_trim.py) to the left and the
right on the integrators' signal axis, with P and N units mirrored about it. The cell is
614.85 x 86.98 um. The integrator cell comes from layout/nauta_ota.py. The note "Resonator layout" gives the floorplan, the matching, the
extracted node capacitance and the tuning.

![resonator layout](doc/resonator_layout.png)

signoff/resonator.toml judges the drawn resonator on its own. In the CI run of commit 98caf5b it
gave SIGNOFF PASS:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or Magic's full rules |
| lvs | match with cells/resonator.spice, nauta_ota.spice, cap_trim.spice and finger.spice |
| pex | 4607 fF of wiring capacitance, 53,477 um2 |
| tune_f_alone | VTUNE_F 1.552 V (tt) to 1.836 V (fs_hot, raised code), limit 1.30 to 1.98 V (extracted) |
| faults | the uncrossed return integrator (tests/faults/uncrossed_return.patch) fails LVS |

The whole filter is drawn as one cell by layout/ladder_bpf.py: the three resonators stacked, each
with its test switch, its detector (or dummy detector) and its load copy in the gap below it, the
unit rows of layout/gm_unit.py beside each resonator's integrators, the bias, and the input
network with the input detector and the tone injector above A, all joined by a corridor of vertical
met4 lines through the middle of the resonators. The leaf cells come from layout/dishal_switch.py,
layout/rectifier.py, layout/bias.py, layout/input_network.py, layout/load_caps.py,
layout/input_detector.py and layout/tone_inj.py. The core is 614.85 x 679.3 um (417,668 um2), and
every filter bench simulates it as Magic extracts it, with capacitance only. The notes "Core
layout", "Test switch layout", "Detector, bias and input network layouts" and "Tone injector and
input detector layout" give the floorplans, the matching and the loads that the
routes add to each node.

![core layout](doc/core_layout.png)

signoff/core.toml judges the drawn core on its own. In the CI run of commit 98caf5b it gave SIGNOFF
PASS:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or Magic's full rules |
| lvs | match with cells/ladder_bpf.spice and the schematics of every child, flat |
| pex | 17,054 fF of wiring capacitance, 379,316 um2 |
| fc_core | 49.966 MHz (fs_hot) to 49.983 MHz, limit 48.5 to 51.5 MHz (extracted core) |
| faults | the outputs of the coupling unit from A swapped in row B (tests/faults/coupling_outputs_swapped.patch) fail LVS |

## Ports

| pin | direction | range | function |
|---|---|---|---|
| INP, INN | input | AC coupled | differential input, 100 mV peak per tone |
| OUTP, OUTN | output | C.X1 | differential output, 100 fF per side |
| VDD | supply | 1.62 to 1.98 V | followers, bias, switches, detector; with AUTO high also each tuning pin below 0.9 VDD |
| VTUNE_F | supply | 1.30 to 1.98 V | frequency tuning |
| VTUNE_Q | supply | 1.30 to 1.98 V | Q tuning, any value against VTUNE_F |
| VSS | ground | 0 V | |
| SHORT_B, SHORT_C | input | VDD levels | test mode: short resonator B, resonator C |
| DETP, DETN | output | DC | detector level and its reference |
| CT2, CT1, CT0 | input | VDD levels, static | capacitor trim code, found by the tuning |
| VDDH | supply | 3.0 to 3.6 V | reference, DACs and regulators of the on-chip tuning, and each tuning pin above 0.9 VDD |
| AUTO | input | VDD levels, static | high: the on-chip tuning drives VTUNE_F, VTUNE_Q, the code and the shorts, and those pins are left open |
| REF | input | 50 MHz, VDD levels | tuning tone and the sequencer's clock |
| TUNE | input | VDD levels | a rising edge starts a tuning run |
| RST_N | input | VDD levels | sequencer reset; with AUTO high a run starts at its release |
| DONE, FAIL | output | VDD levels | end of a run, and a run that ended at the edge of a range |

The last six belong to ladder_bpf_auto (cells/ladder_bpf_auto.spice), the core with the tuning
blocks, whose remaining ports carry the sequencer's outputs and CMP to tune_seq. The drawn core
ladder_bpf has, beside the filter's ports, the gates GP and GN, NBIAS, C's detector outputs DETCP
and DETCN, the input detector's DETIP and DETIN, and the tone injector's REF and TONE_EN.

VTUNE_Q has no rule against VTUNE_F: the pin_grid bench steps both pins over the whole square of
their ranges at every corner and finds no common-mode latch.

## Tuning

Every bench tunes the filter before it measures, with the first step of Dishal's method, after it
has chosen the capacitor trim code.

0. With B and C shorted and VTUNE_Q equal to VTUNE_F, VTUNE_F is searched over 1.10 to 2.10 V at
   tt's code until resonator A peaks at 50 MHz. The VTUNE_F pin's current is then read at that
   setting and 0.1 V above it and fitted as I = a (V - V0)^2, so the tuned gm grows as V - V0 and
   the node capacitance of every code predicts its VTUNE_F. The proxy is the pin current per unit
   of node capacitance. The code is the lowest one at which both the predicted VTUNE_F and the
   predicted proxy reach their thresholds, set half a code step below tt's own point, and never one
   whose predicted VTUNE_F is above 1.93 V (if no code reaches both, the highest code below that).
   A is tuned again only if the code changed, and that answer is the first pass of step 1.
1. With B and C shorted, VTUNE_F is searched until A peaks at 50 MHz, with VTUNE_Q following as
   VTUNE_F + dq.
2. The shorts are released and dq is searched over -0.20 to +0.20 V until the filter's gain at
   50 MHz, from the input units' gates to the output, is -6.02 dB.

After the first pass of step 2 the code comes down by one if VTUNE_Q (VTUNE_F plus dq) is above
1.93 V, and steps 1 and 2 run again. Otherwise a fast PMOS raises the code by two, within 1.93 V of predicted
VTUNE_F. It is marked by dq below -0.03 V or by VTUNE_F minus VCM (the PMOS source-gate voltage at
the trip point) below 0.69 V, and its two-tone products need more overdrive than the proxy asks for
(note "Two-tone intermodulation"). Steps 1 and 2 then run again at the raised code, and if
VTUNE_F lands above 1.93 V the code comes down by one and step 1 runs once more.

Steps 1 and 2 run a second time from a bracket of 50 mV around the first answer. Each step checks
that its target is bracketed, halves the bracket a few times and then closes in by regula falsi with
the Illinois rule, until two points lie within 20 uV, about 32 trials and two operating points in
all, about 42 trials when the code changes and about 60 when it is raised. Every trial reads its
operating point from its AC analysis (ngspice's keepopinfo), starts it from a latched common mode
and checks every node's common mode against VCM. A negative group delay counts as too little loss,
and the final setting must show a positive group delay for A alone and for the filter. Every tuned
bench prints ct_code, ct_raised, vtune_f, vtune_q, dq_v (VTUNE_Q - VTUNE_F), ct_vsg_v (VTUNE_F -
VCM at the first pass) and ct_proxy, the proxy at the final setting.

The search is benches/tune.inc. The filter benches include it through benches/filter_tune.inc,
which names their nodes and sources, and resonator_alone names its own and targets unity gain in
step 2. The constants of the code rule sit together at the top of benches/tune.inc. The proxy
counts every load on the pin, so the resonator alone has a threshold of its own, and a bench with
blocks beside the filter on VTUNE_F reads the filter's current through an ammeter (vfpin).
benches/auto_tune.inc names the nodes of ladder_bpf_auto for the same search.

## On-chip tuning

| cell | file | contents |
|---|---|---|
| tone_inj | cells/tone_inj.spice, inside the core | NAND of REF and TONE_EN, plate drivers in antiphase, 90 fF MIM into each input unit's gate |
| input_detector | cells/input_detector.spice, inside the core | 2:1 capacitive divider on each gate and a rectifier, the reference for the gain step |
| tune_ref | cells/tune_ref.spice | bandgap of pnp and res_high_po on VDDH with its start-up, buffered to VBOT 1.20 V and VTOP 1.98 V |
| tune_dac | cells/tune_dac.spice | 9-bit R-2R of res_high_po between VBOT and VTOP, 1.523 mV a step, native switches behind level shifters to VDDH |
| tune_reg | cells/tune_reg.spice | two-stage error amplifier on VDDH and an nfet_03v3_nvt follower, whose drain is VDD through an ideal diode below 0.9 VDD and a ramped follower from VDDH above, 0 to 25 mA |
| tune_cmp | cells/tune_cmp.spice | input selector, gm integrator with its outputs swapped between the two halves of a decision, strongARM comparator and latch |
| tune_afe | cells/tune_afe.spice | two DACs, two regulators and the comparator |
| tune_mux | cells/tune_mux.spice | code and short pins from outside or from the sequencer |
| tune_seq | rtl/tune_seq.sv | the sequencer |

A decision integrates a detector difference for 16 REF cycles under one condition and, with the gm
stage's outputs swapped, for 16 cycles under the other, and the comparator gives the sign. The
swap cancels the gm stage's offset, and a tone-off half cancels the detectors' own offsets where two
detectors are compared. The sequence follows the benches' search:

1. Tone on, B and C shorted, trim code 3. A coarse scan raises the F code from 0 in steps of 32
   until A's detector passes the input detector (A's gain from the gates above 0.5), then the F
   code is bisected on the slope of A's level between codes k + 10 and k - 10, in a window from one
   coarse step below the scan's stop to three above it.
2. The trim code follows from the F code (note "Code rule of the on-chip tuning"), and step 1 is
   bisected again around the predicted code if it changed.
3. Both shorts released, DQ (Q code minus F code) is bisected on C's detector against the input
   detector, the filter's gain at 50 MHz against -6.02 dB.
4. F plus DQ above 1.93 V lowers the code by one, and DQ below -0.03 V raises it by two, each with
   steps 1 and 3 again.
5. The tone stops and DONE rises, with FAIL if a scan reached the top, a bisection ended at its
   window's edge or the rule ran out of codes.

The logic's code rule uses the F code and DQ only. The benches keep the pin-current proxy, because
without it ss_hot and sf_cold miss -32 dBc on the codes that the F code alone picks (note "Code
rule of the on-chip tuning"). With AUTO high IM3 therefore fails at sf_cold, where the sequencer
takes trim code 2 (logic bench) and IM3 on code 2 is -31.0 dBc. The notes "Tuning sequencer", "Tuning reference", "Tuning
regulator", "Tuning front end", "Tone injector and input detector layout", "Window of the first F
bisection", "Run time of the on-chip tuning" and "Power with AUTO high" give the blocks and their
figures.

| bench | kind | what it does |
|---|---|---|
| logic, logic_reset | command, no corners | Icarus: tune_seq around a behavioural model of the loop at the five corners' parameters, with mismatch draws, far starts and FAIL cases; the reset test with every input unknown |
| tune_ref | deck | loop gains (Middlebrook), start-up from a VDDH ramp, drift over VDDH |
| tune_reg | deck | loop gain at no load and full load from either supply, output impedance at 1 and 100 MHz, settling, a change of supply at 20 mA |
| tune_afe | deck | DAC steps and non-linearity, DAC settling, two decisions on a known 0.2 mV difference |
| autotune | command (measure/autotune.py) | ladder_bpf_auto with tune_seq in Icarus through d_cosim from power-up with AUTO high, then filter_ac's figures at the pins and code that the loop left (autotune_ac.sp) |
| autotune_im3 | deck | the benches' search on ladder_bpf_auto, two tones on those pins, then the DACs set to them with the reference and regulators in place and two tones again |

The autotune bench is not in CI: `make autotune` runs it at tt, and `make autotune-corners` at the
five corners beside filter_ac. The kit's OpenROAD flow on tune_seq is not built yet, so its rows stand in
signoff/pending.

## Results

Figures from the last whole CI run (`.ci/run` from a fresh clone of commit d1f33fc, with an empty
HOME and a read-only copy of the shared documents beside it, exit 0 after 2224 s), which runs
`signoff run` on signoff/core.toml, signoff/ladder_bpf.toml and signoff/resonator.toml. Every filter
bench simulates the whole core as Magic extracts it (capacitance only), with the tone injector and
the input detector drawn inside it, at the five corners and over 20 mismatch samples at tt, each
after its own tuning search. The tuning blocks beside the core (tune_ref, tune_afe, tune_mux) are
schematics. The verdicts were SIGNOFF PASS for the core and the resonator and SIGNOFF OPEN for
ladder_bpf, which is not a sign-off: every failing row stands in signoff/pending. Those are
power_auto (out of reach with this core, note "Power with AUTO high"), the flow rows, the
out-of-reach row tune_dq and its crossing, and the closed loop of the on-chip tuning, which is not
in CI.

| row | limit | worst | where | status |
|---|---|---|---|---|
| resonator_f0 | 49 to 51 MHz | 49.9995 MHz | sf_cold | met (resonator's own extraction with the loads of A's place) |
| resonator_f0_core | 49 to 51 MHz | 49.999 MHz | ff_cold | met (resonator A in the extracted core) |
| fc | 48.5 to 51.5 MHz | 49.97 MHz | fs_hot | met |
| bw | 4.25 to 5.75 MHz | 4.85 MHz | ss_hot | met |
| ripple | at most 1.5 dB | 0.00 dB | every corner | met |
| bw_mismatch | 4.25 to 5.75 MHz | 4.71 MHz | tt, sample 2 | met |
| atten_40 | at least 28 dB | 39.6 dB | ff_cold | met |
| atten_60 | at least 28 dB | 34.2 dB | ff_cold | met |
| im3 | at most -32 dBc | -33.5 dBc | fs_hot | met |
| noise | at most 550 uV | 254 uV | ss_hot | met |
| power | at most 24 mW at tt | 22.3 mW | tt | met (AUTO low, both pins from outside) |
| power_auto | at most 24 mW at tt | 28.8 mW | tt | missed, out of reach with this core (pending) |
| test_peak | 48.5 to 51.5 MHz | 49.86 MHz | sf_cold | met |
| model_fc | at most 1% at tt | 0.039% | tt | met |
| tune_f, tune_q | 1.30 to 1.98 V | 1.846 V, 1.739 V | fs_hot | met |
| function_tt | -7 to -5 dB at tt | -6.78 dB | tt | met |
| function | at least 28 dB | 34.3 dB | ss_hot | met |
| startup | at most 1 dB | 0.19 dB | ss_hot | met |
| stability | at most -40 dB | -48.3 dB | fs_hot | met |
| regulator_stability | at least 45 deg | 55.2 deg | fs_hot | met (schematic) |
| reference_stability | at least 45 deg | 57.9 deg | fs_hot | met (schematic) |
| reference_startup | at most 1% | 0.0003% | ss_hot | met (schematic) |
| logic_bench | 0 failures | 0 (5 listed misses) | | met |
| logic_reset | 0 unknowns | 0 | | met |
| flow rows | | not built | | open |
| autotune_im3 (project) | at most -32 dBc | -33.9 dBc | fs_hot | met on the benches' codes, within 0.65 dB of the bench's pins; on the sequencer's code 2 at sf_cold IM3 fails (-31.0 dBc on code 2, note "Code rule of the on-chip tuning") |
| tune_supply_change (project) | at most 50 mV | 32.3 mV | ss_hot | met (schematic) |
| tune_supply_back (project) | at most 30 mA | 26.0 mA | ff_cold | met (schematic) |
| tune_dq (project) | -0.05 to 0.05 V | -0.107 V | fs_hot | out of reach, open |

The closed loop (make autotune) has no complete run yet. A partial run of 13 us at tt (commit
27cbf00's design, 1 ns largest step) scanned from code 0 to 192 (1.49 V), where A passed the input
detector, and its F bisection was closing on codes 230 to 250 when it stopped, against 236 for the
benches' 1.559 V. A whole run at 0.5 ns steps took more than 80 minutes of one core. Under
mismatch at tt the on-chip Q tuning is outside its 0.3 dB budget: Q decisions run through the whole
top level on transistors pointed the wrong way several codes from each sample's own answer, where
without mismatch they are right, so with AUTO high the ripple row under mismatch fails.

The code, the pins, IM3 and power at each corner with AUTO low (power is limited at tt only):

| corner | code | VTUNE_F | VTUNE_Q | IM3 | power |
|---|---|---|---|---|---|
| tt | 3 | 1.559 V | 1.580 V | -34.7 dBc | 22.3 mW |
| ss_hot | 1 | 1.612 V | 1.629 V | -35.7 dBc | 21.1 mW |
| ff_cold | 7 | 1.591 V | 1.609 V | -35.0 dBc | 31.3 mW |
| sf_cold | 3 | 1.655 V | 1.693 V | -34.0 dBc | 21.8 mW |
| fs_hot | 6 (raised from 4) | 1.846 V | 1.739 V | -33.5 dBc | 51.9 mW |

fs_hot takes code 4 by the proxy rule and is raised to code 6, because its dq (-0.103 V) and its
VTUNE_F minus VCM (0.651 V) both mark the fast PMOS. On code 4 it gave -30.2 dBc in the CI run of
commit 1dd71db. The raise costs power there, 51.9 mW with about 22 mA into VTUNE_F, where the
specification sets none. The note "Two-tone intermodulation" gives the analysis and the runs at
other temperatures.

![filter_ac response at the five corners](doc/datasheet_response.png)

Project rows of the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| group_delay | at least 60 ns | 129.0 ns | ff_cold | met |
| group_delay_mismatch | at least 60 ns | 128.2 ns | tt, sample 4 | met |
| tune_f_mismatch, tune_q_mismatch | 1.30 to 1.98 V | 1.563 V, 1.583 V | tt, samples 18 and 5 | met |
| tune_f_margin | 1.35 to 1.93 V | 1.846 V | fs_hot | met |
| tune_q_margin | 1.35 to 1.93 V | 1.739 V | fs_hot | met |
| tune_dq | -0.05 to 0.05 V | -0.107 V | fs_hot | missed at fs_hot only (pending) |
| trim_loss | at most 5% | 4.66% | ss_hot | met (schematic bank beside the extracted filter) |
| resonator_tune_f, resonator_tune_q | 1.30 to 1.98 V | 1.846 V, 1.739 V | fs_hot | met |
| resonator_q | 8.5 to 11.5 | 10.16 | tt | met |
| test_peak_level | at least 2 mV | 4.3 mV | fs_hot | met |
| test_edge | at least 2 dB | 7.3 dB | fs_hot | met |
| sink_headroom | at least 0.40 V | 0.80 V | sf_cold | met |
| unit_ratio | 19 to 21 | 20.0 | every corner | met |
| unit_ratio_mismatch | 19 to 21 | 20.46 | tt, sample 3 | met |
| integrator_phase | -2 to 2 mrad | 0.57 mrad | sf_cold | met |
| pin_square_latch | at most 0.25 V | 0.161 V | sf_cold | met |
| pin_square_wells | at least 0 V | 0.19 V | fs_hot | met |
| switch_ron | at most 200 ohm | 139 ohm | sf_cold | met |
| model_fc_corners | at most 1% (stretch) | 0.051% | fs_hot | met |
| detector_level | at least 2 mV | 5.26 mV | fs_hot | met (schematic detector) |
| detector_level_mismatch | at least 2 mV | 6.81 mV | tt, sample 1 | met (schematic detector) |

The three planted circuit faults were caught (faults check 3 of 3), and the core's layout fault
failed LVS:

| fault | slip | caught by |
|---|---|---|
| cross_termination | one termination unit of resonator A wired as a cross-coupled pair, in the schematic and the core's row A alike | resonator_q (the Q search restores the average loss, so the filter_ac rows pass) |
| hughes_own_phase | a Hughes capacitor on the follower of its own phase, in the schematic and the layout alike | integrator_phase |
| detector_unbiased | the detector's sink with its gate on VSS | detector_level |
| coupling_outputs_swapped (core) | the outputs of the coupling unit from A swapped in the core's row B | lvs |

The note "Planted faults" gives the figures with and without each slip, from the design before the
trim.

CI took 2224 s (37 minutes) on 8 cores for a fresh clone of commit d1f33fc, within the 120-minute
limit and seven minutes over the 30-minute aim. The specification's benches of ladder_bpf took
2009 s and its faults check 110 s, and the core and the resonator about 2 minutes.

## Model

model/ is the Python model of the filter (numpy and scipy): the nodal equations of the six
differential nodes, assembled from the ladder's instances, with each block's admittance at 50 MHz,
its noise current and its cubic terms. Its parameters come from benches/model_blocks.sp at the pins
and node common modes that the transistor filter's search found at the same corner, never from a
tuned frequency. The model bench runs both and prints fc_err_pct and the model's figures (doc
"Ladder model"). Its records (doc "Model records"):

| command | record |
|---|---|
| `make model-records RUN=...` | IM3 against tone amplitude (10 to 200 mV) and output noise density (40 to 60 MHz) at the five corners, from the model bench's parameters of a sign-off run |
| `make model-montecarlo` | the model bench over 20 mismatch samples at tt, then 1000 model ladders drawn from the spread of the block parameters, each tuned by the model's copy of the search |

The model takes each trim bank's capacitance and loss at the code that the search found, from
one bank measured on its own in the block bench, and the wiring that the drawn core adds to each
node from the capacitors of the extracted core (model/wiring.py). In the CI run of commit 98caf5b
the model's centre frequency was within 0.05% of the transistors' at every corner (0.039% at tt).
The bandwidth, noise and IM3 comparisons of the note "Model records" come from the CI run of commit
fa6a23d, with the schematic top level, and were not rerun on the core. The record of tuned model ladders under
mismatch is in the note "Model records".

Other records outside CI:

| command | record |
|---|---|
| `make crossings` | each block's shortest bench, filter_im3 and filter_noise at the four crossings of the specification's ranges, with the code and both pins (record "Crossings") |
| `make im3-breakdown` | the two-tone products of one integrator split into input, node and common-mode sources at tt, ff_cold and fs_hot (note "Two-tone intermodulation") |

## Use

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | the main job: filter_ac and filter_tran at the typical corner through `signoff sim`, and the response as build/response.png |
| `make check` | the project's tests, the resonator's GDS, `signoff run` on every configuration in signoff/, then the open items of signoff/pending |

`make gds` writes build/gds/resonator.gds and build/gds/ladder_bpf.gds, the whole core, and
`make layout_png` redraws doc/resonator_layout.png and doc/core_layout.png from them. `make sim` and
`make check` build both first.

`make datasheet RUN=folder RUN_NAME="CI run of commit ..."` redraws the datasheet's curves
(doc/datasheet_*.png) and writes its tables (doc/datasheet_results.rst, doc/datasheet_power.rst)
from the outputs of a sign-off run. RUN defaults to build/signoff/ladder_bpf, which `make check`
leaves, and the model's records in build/records/ (noise_CORNER.csv, im3_CORNER.csv) are added to
the noise and IM3 curves where they exist. `make check` does not draw them.

`.ci/run` installs what these use and calls `make check`.

The project needs `signoff`, the sign-off command of this workplace, on the PATH. It judges the
benches against the locked limits in signoff/ladder_bpf.limits.toml. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is not a sign-off.

Python 3 with numpy, matplotlib and pytest runs the measurement scripts (measure/) and the
plots. The layout scripts need KLayout's Python module (klayout.db, and klayout.lay for the
picture). The Makefile runs them with $LAYOUT_PYTHON, which defaults to $PYTHON_EXE where that is
set and to python3 otherwise. `.ci/run` uses $PYTHON_EXE when it imports klayout, and else installs
the klayout package with pip. ngspice 45 and the sky130A PDK under PDK_ROOT run the benches.
The error and noise model (model/, described in "Ladder model") needs scipy as well.
