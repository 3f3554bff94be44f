issladderfilter datasheet
=========================

issladderfilter is a 50 MHz bandpass filter with a 5 MHz bandwidth for the SKY130 process
(sky130A). It realises a sixth-order Butterworth response as a fully differential gm-C leapfrog
ladder of three equal gyrator resonators, and serves as the anti-alias stage in front of an
undersampling ADC. The integrators are Nauta inverter transconductors with Hughes feed-forward
compensation of their Cgd. Two tuning pins set the centre frequency and the Q after manufacture,
and a test mode brings the first resonator's amplitude out as a DC level for the production tester.

Block diagram
-------------

::

                +---------+      +---------+      +---------+
    INP/INN --->| 2 units |--->  |  res A  |<---->|  res B  |<---->|  res C  |---> OUTP/OUTN
      (3.2 pF,  +---------+      | X1 | X2 |      | X1 | X2 |      | X1 | X2 |     (C.X1)
       20 kohm)                  +---------+      +---------+      +---------+
                                  term 2u          couplings:       term 2u
                                  detector         1 unit in,       dummy detector
                                  switch (off)     2 units out      switch SHORT_C
                                                   switch SHORT_B
    bias: NBIAS (follower sinks), VCM (replica inverter on VTUNE_F)

Each resonator is two Nauta integrators in a loop with a floating MIM pair and a three-bit
capacitor trim bank on each of its nodes.
The outer node X1 carries the couplings, the terminations and the test switch, and on resonator A
the detector. The output is taken directly from resonator C's X1. Every inverter in the filter is
one finger of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, so every coupling and termination
ratio is a finger count. The input transconductor equals the termination, which gives a passband
gain of -6.02 dB and keeps the swing on every node at half the input.

The trim code (CT2 to CT0) adds one unit of switched MIM capacitance per step to every node of the
three resonators, about 12% of the node capacitance at tt. It lets the corners of high mobility
tune at a higher VTUNE_F, where the fingers run at more overdrive and the two-tone products are
lower, and lets the slow corners tune lower. At tt the code is 3.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Range
     - Function
   * - INP, INN
     - input
     - AC coupled
     - Differential input through 3.2 pF per side, biased at VCM through 20 kohm.
   * - OUTP, OUTN
     - output
     - VCM within 0.1 V
     - Differential output, resonator C's outer node. Capacitive load only.
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Followers, bias, test switches and detector. With AUTO high also each tuning pin while it is
       below 0.9 VDD.
   * - VTUNE_F
     - supply
     - 1.30 to 1.98 V
     - Frequency tuning. Supplies the main inverters of every transconductor.
   * - VTUNE_Q
     - supply
     - 1.30 to 1.98 V
     - Q tuning. Supplies the common-mode inverters of every integrator.
   * - VSS
     - ground
     - 0 V
     -
   * - SHORT_B, SHORT_C
     - input
     - 0 or VDD
     - Test mode. Asserted high, each shorts the outer node of resonator B or C.
   * - DETP, DETN
     - output
     - DC
     - Detector level and its reference. DETP minus DETN grows with resonator A's amplitude.
   * - CT2, CT1, CT0
     - input
     - 0 or VDD, static
     - Capacitor trim code, CT2 the most significant bit. Set by the tuning before VTUNE_F.
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - Reference, DACs and regulators of the on-chip tuning, and each tuning pin while it is above
       0.9 VDD.
   * - AUTO
     - input
     - 0 or VDD, static
     - High: the on-chip tuning drives VTUNE_F, VTUNE_Q, the trim code and the test shorts, and
       those pins are left open. Low: every pin as above.
   * - REF
     - input
     - 50 MHz, 0 or VDD
     - Tuning tone and the sequencer's clock.
   * - TUNE, RST_N
     - input
     - 0 or VDD
     - A rising edge of TUNE starts a tuning run. With AUTO high a run also starts at the release
       of RST_N.
   * - DONE, FAIL
     - output
     - 0 or VDD
     - End of a tuning run, and a run that ended at the edge of one of its ranges.

The AUTO mode is described in the README's section "On-chip tuning". Its timing and its figures at
every corner are not in this datasheet yet. With AUTO high IM3 fails at sf_cold, where the
sequencer takes trim code 2 and IM3 on code 2 is -31.0 dBc (note "Code rule of the on-chip
tuning").

VTUNE_Q needs no sequencing against VTUNE_F. The common modes stay clear of a latch anywhere in
the square of both pins over their ranges (row ``pin_square_latch``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - VTUNE_F, VTUNE_Q, as set by the tuning
     - 1.30
     -
     - 1.98
     - V
   * - Input amplitude, each of two tones
     -
     - 100
     -
     - mV peak differential
   * - Source impedance, each side
     -
     - 50
     -
     - ohm
   * - Output load, each side
     -
     - 100
     -
     - fF

The electrical characteristics are given at the five corners of the specification, which pair
slow transistors with high resistors and capacitors and fast transistors with low ones. The source
impedance and the load are those of the testbenches, the load being the input of the ADC's driver
and its wiring.

Tuning
------

The filter must be tuned before use, because every transconductor's gm and every node's loss move
with process, supply and temperature. Tuning follows the first step of Dishal's method. It chooses
the trim code first, then runs a frequency step and a Q step, both twice. A tuning holds the
specification's rows only near the temperature and VDD at which it was made. With the pins held
from a tuning at 27 C, the centre frequency, bandwidth, ripple and attenuation fail at 85 C and at
-20 C, so the filter must be tuned again after a change of temperature or VDD. With AUTO high the
held codes hold the pins in the same way, and a rising edge of TUNE starts the new tuning.

Trim code
~~~~~~~~~

1. The code is set to 3 and the frequency step below is run once, with VTUNE_Q equal to VTUNE_F.
2. The current into VTUNE_F, in mA, is read at the tuned setting and 0.1 V above it and fitted as
   a (V - V0) squared. The node capacitance of code c is 5.3 + c trim steps, so code c tunes at
   VTUNE_F = V0 + (VTUNE_F on code 3 - V0) (5.3 + c) / 8.3. Its proxy, which grows with the
   fingers' overdrive, is the predicted pin current a (VTUNE_F - V0) squared divided by 5.3 + c.
3. The code is the lowest one at which both the predicted VTUNE_F reaches 1.504 V and the
   predicted proxy reaches 1.121. Both thresholds sit half a code step below tt's own point, and
   the proxy's holds for the filter's own VTUNE_F current, read with SHORT_B and SHORT_C asserted
   and VTUNE_Q equal to VTUNE_F. A code whose predicted VTUNE_F is above 1.93 V is never taken.
4. If the code changed, the frequency step is run again at the new code.
5. After the first Q step, a fast PMOS raises the code by two, within the same 1.93 V. It shows as
   an offset of VTUNE_Q from VTUNE_F below -0.03 V, or as VTUNE_F minus VCM below 0.69 V at the
   first frequency step. Both steps then run again at the raised code, and a VTUNE_F above 1.93 V
   there brings the code down by one and the frequency step runs once more.

Frequency step in test mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. SHORT_B and SHORT_C are asserted. Resonator A then stands alone between its input
   transconductor and its termination.
2. VTUNE_Q is held at VTUNE_F plus the offset of the last Q step (zero on the first pass).
3. A tone of 100 mV peak differential is stepped from 47 to 53 MHz in 1 MHz steps. At each step
   DETP minus DETN is read after 300 ns of settling and averaged over the next 200 ns, less its
   value with no tone.
4. A parabola through the largest level and its two neighbours gives the frequency of the peak.
   VTUNE_F is searched until that peak lies at 50 MHz. A peak below 50 MHz calls for a higher
   VTUNE_F.

Q step in normal mode
~~~~~~~~~~~~~~~~~~~~~

1. SHORT_B and SHORT_C are released.
2. The offset of VTUNE_Q from VTUNE_F is searched over -0.20 to +0.20 V until the gain at 50 MHz
   is -6.02 dB. A higher VTUNE_Q adds loss to every node and lowers the gain.
3. The phase is also read at 49.9 and 50.1 MHz. A negative group delay counts as too little loss,
   because a setting with negative loss gives the same magnitude as its mirror with positive loss.

The single Q pin sets the average loss of the three resonators, and the assembled filter's gain at
50 MHz measures that average. Resonator A's own Q after this step is checked by the row
``resonator_q``.

Tuning in the testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~

The testbenches run the same search in benches/tune.inc before every measurement. It brackets
VTUNE_F over 1.10 to 2.10 V and the offset over -0.20 to +0.20 V, halves each bracket a few times and
closes in by regula falsi, about 32 trials and two operating points for the code and both steps run
twice (about 42 trials when the code changes and 60 when it is raised), and it checks every node's
common mode against VCM on every trial, which a tester cannot see. The proxy is read from the filter's own VTUNE_F current. In the VTUNE_F step the
testbenches take the peak from an AC analysis of resonator A's outer node and not from the
detector. The test_mode bench then reads the detector at that tuning, so the row ``test_peak``
shows how far the detected peak lies from 50 MHz when the small-signal peak is there. A search that closes the
loop through the detector has not been simulated. The testbenches also take the -6.02 dB from the
gates of the input units, behind the coupling capacitors, and a tester measuring from INP and INN
sees the loss of the input network as well.

Electrical characteristics
--------------------------

Every figure in the table comes from the sign-off run named in its caption, after each
testbench's own tuning search. The limits are the specification's, and rows with a limit at some
corners only are marked so. Typical is the tt corner, and worst is the figure closest to or
furthest beyond a limit, at a corner or in one of the 20 mismatch samples at tt. The source column
says what was simulated. Every filter testbench simulates the resonator as extracted from its
layout (capacitance only) and the other blocks as schematics. The integrator's bench and the unit
figures of filter_ac measure schematic blocks beside the filter at the tuning that the extracted
filter needs, and the test switch is simulated on its own as a schematic. The model rows compare
the Python model of the filter, on block parameters taken at the same tuning, with the extracted
filter. A missed row stands in the open items of the sign-off with its reason, except
the stretch row, which gates nothing. The note "Two-tone intermodulation" covers IM3 and the note "Tuning margin" covers the margins of
the tuning pins. IM3 is met at the five corners. fs_hot, the fast PMOS at 85 C, meets it on the
code that the search raises it to (code 6 in place of 4).

IM3, trim code and pins at the crossings that the specification's ranges allow, from the crossings
record of the same design (outside CI, extracted resonator):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - VTUNE_F, VTUNE_Q
     - IM3
   * - ss, -20 C, 1.62 V, high passives
     - 3
     - 1.754, 1.795 V
     - -35.1 dBc
   * - ff, 85 C, 1.62 V, low passives
     - 7 (raised from 5)
     - 1.763, 1.680 V
     - -33.4 dBc
   * - ss, 85 C, 1.62 V, low passives
     - 2
     - 1.554, 1.574 V
     - -33.6 dBc
   * - ff, -20 C, 1.98 V, high passives
     - 4
     - 1.537, 1.553 V
     - -32.7 dBc

.. include:: datasheet_results.rst

Power
-----

With AUTO low, power is taken from a transient of the whole filter after its tuning, from VDD and
both tuning pins. The specification sets its limit at the typical corner only. The fast and cold corners take
the upper trim codes and tune VTUNE_F above tt's, and every finger's current rises with it, so the
supply must be sized for the largest figure in the table. The largest is at fs_hot, whose raised
code draws about 22 mA from VTUNE_F. The table also gives the trim code and
both pins that each corner's search found.

.. include:: datasheet_power.rst

With AUTO high the pins' current comes from VDD while each pin is below 0.9 VDD and from VDDH
above, through the regulators. At tt both pins run from VDD, and the power from VDD and VDDH is
28.8 mW (autotune_im3, ``signoff sim`` of commit 52d4624, extracted core, tuning blocks as
schematics), which fails the limit of 24 mW. The pins' current with the IP's own current on VDD
takes 25.4 mW at 1.8 V before any current of the regulators (note "Power with AUTO high"). The
same runs give 41.4 mW at ss_hot, 43.2 mW at ff_cold, 41.6 mW at sf_cold and 83.0 mW at fs_hot,
where the specification sets no limit.

Core layout
-----------

The whole filter is one drawn cell, ladder_bpf, of 614.85 x 679.3 um (417,668 um2), and every
figure of this datasheet comes from its capacitance-only extraction. The three resonators are
stacked, each with its switch, its detector or dummy detector and its load copy in the gap below
it, and every net between the blocks runs on a corridor of vertical met4 lines through the middle
of the resonators. The units of each node sit in a row beside its integrators' fingers. The note
"Core layout" gives the floorplan and the loads that the routes add to every node.

.. image:: core_layout.png

The resonator is drawn by klayout.db scripts. The two integrators sit side by side as mirror
images, with each node's fixed MIM pair (two cap_mim_m3_1 halves in antiparallel) above and below
its integrator, and each node's trim bank beside it on the signal axis, P and N units mirrored
about it. The cell is 614.85 x 86.98 um (53,477 um2). The note "Resonator layout" gives the floorplan, the
matching and the extracted node capacitance.

.. image:: resonator_layout.png

Characteristic curves
---------------------

Every curve is drawn by ``make datasheet`` from the outputs of a sign-off run, which its title
names, and is taken after the testbench's own tuning search at each of the five corners.

Response
~~~~~~~~

Gain from the gates of the input units to the output (filter_ac, extracted core). The curves
of the five corners lie on top of each other because each corner is tuned on its own.

.. image:: datasheet_response.png

Group delay
~~~~~~~~~~~

Group delay from the phase of the same response (filter_ac, extracted core). A negative value
at 50 MHz would mean negative loss, which the magnitude alone cannot show.

.. image:: datasheet_delay.png

Test mode
~~~~~~~~~

Detector level DETP minus DETN against the tone frequency with SHORT_B and SHORT_C asserted
(test_mode, extracted core). The crosses mark the parabolic peak that the row ``test_peak``
holds.

.. image:: datasheet_test_mode.png

Tuning voltages
~~~~~~~~~~~~~~~

VTUNE_F and VTUNE_Q that the search found at each corner (filter_ac, extracted core), against
the pins' range and the 50 mV margin that the rows ``tune_f_margin`` and ``tune_q_margin`` keep
from each end.

.. image:: datasheet_tuning.png

Output noise
~~~~~~~~~~~~

Differential output noise density over the band that the row ``noise`` integrates (filter_noise,
.noise, extracted core). Where the model's records are present, the model's density from 40 to
60 MHz is drawn dashed.

.. image:: datasheet_noise.png

Intermodulation
~~~~~~~~~~~~~~~

Third-order intermodulation against the amplitude of each of two tones at 49.5 and 50.5 MHz. The
points are filter_im3 at 100 mV per tone on the extracted core, and the dashed lines, where
present, are the model's sweep. The line marks the specification's limit.

.. image:: datasheet_im3.png
