Model records
=============

These records compare the ladder model (model version 0.1.0, doc "Ladder model") with the
transistor filter, in which the resonator is extracted from its layout and the other blocks are
schematics. Every model figure is the model's, on block parameters that the model bench took at the
pins and node common modes that the transistor filter's own tuning search found at the same corner.

Agreement at the five corners
-----------------------------

From the model bench of the CI run of commit 0c97800 (``.ci/run`` from a fresh clone). The
transistor figures are from the same run: the centre frequency from the filter_ac deck inside the
model bench, the bandwidth from filter_ac, the noise from filter_noise and IM3 from filter_im3.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc, transistors
     - fc, model
     - fc_err_pct
     - bw, transistors
     - bw, model
     - noise, transistors
     - noise, model
     - IM3, transistors
     - IM3, model
   * - tt
     - 49.988 MHz
     - 49.992 MHz
     - 0.007
     - 4.943 MHz
     - 4.944 MHz
     - 223.4 uV
     - 223.4 uV
     - -30.2 dBc
     - -32.1 dBc
   * - ss_hot
     - 49.988 MHz
     - 50.012 MHz
     - 0.047
     - 4.941 MHz
     - 4.946 MHz
     - 229.5 uV
     - 229.5 uV
     - -37.0 dBc
     - -37.5 dBc
   * - ff_cold
     - 49.984 MHz
     - 49.964 MHz
     - 0.040
     - 4.944 MHz
     - 4.939 MHz
     - 217.9 uV
     - 217.9 uV
     - -22.4 dBc
     - -28.0 dBc
   * - sf_cold
     - 49.993 MHz
     - 50.014 MHz
     - 0.042
     - 4.946 MHz
     - 4.950 MHz
     - 193.9 uV
     - 193.8 uV
     - -28.5 dBc
     - -31.2 dBc
   * - fs_hot
     - 49.970 MHz
     - 49.955 MHz
     - 0.030
     - 4.927 MHz
     - 4.925 MHz
     - 258.0 uV
     - 257.3 uV
     - -27.8 dBc
     - -28.1 dBc

The response and the noise agree within 0.05% and 0.3%. The model leaves out the noise of the
test switches, the detectors and the input network, which is therefore below that resolution. IM3
agrees within 0.5 dB at ss_hot and fs_hot and is 1.9 to 5.6 dB better than the transistors at tt,
sf_cold and ff_cold. The model takes only the differential cubic terms, and the note "Two-tone
intermodulation" found the common-mode path largest at ff_cold, so the difference is that path.

IM3 against tone amplitude
--------------------------

``make model-records RUN=...`` on the parameters of the same run writes build/records/im3_CORNER.csv
(10 to 200 mV peak per tone). The model's products rise by 40 dB a decade, since it takes one
Volterra step. The model reaches the specification's -32 dBc at 101 mV (tt), 138 mV (ss_hot),
80 mV (ff_cold), 96 mV (sf_cold) and 80 mV (fs_hot) per tone. The datasheet's IM3 curve draws these
lines with the transistor points of filter_im3 at 100 mV. No transistor run at other amplitudes
was made.

Output noise density
--------------------

The same command writes build/records/noise_CORNER.csv, the model's output density from 40 to
60 MHz. In the band it lies on the filter_noise density of the same run at every corner, with the
two maxima near 48 and 52 MHz (about 110 nV per root Hz at tt and 127 at fs_hot). The datasheet's
noise curve draws both.

Bandwidth and ripple under mismatch
-----------------------------------

``make model-montecarlo`` runs the model bench over 20 mismatch samples at tt (records configuration
"model_mismatch", in a clone of commit efcc196, whose design is that of 0c97800; it took 177 s at
three samples at a time), takes the standard deviation of every block parameter over the samples,
and draws 1000 ladders (seed 20250) in which each resonator and each unit instance gets its own
draw. Each ladder is tuned by the model's copy of the production search before it is measured.

.. list-table::
   :header-rows: 1

   * - Population
     - Count
     - bw mean
     - bw sigma
     - bw range
     - worst ripple
     - misses
   * - model, tuned ladders
     - 1000
     - 4.929 MHz
     - 0.086 MHz
     - 4.598 to 5.175 MHz
     - 0.36 dB
     - 0
   * - transistors, filter_ac samples of the CI run
     - 20
     - 4.946 MHz
     - 0.072 MHz
     - 4.719 to 5.027 MHz
     - 0.084 dB
     - 0

The model's spread is a little wider than the 20 transistor samples, as expected of 1000 draws with
every instance independent. No model sample leaves 4.25 to 5.75 MHz or exceeds 1.5 dB of ripple. In
the same 20 samples the model bench itself (every sample's own blocks put in every instance) gave
fc_err_pct from 0.010 to 0.48, within the 1% of row model_fc for every sample; its transistor filter
found the same bandwidth at every sample as filter_ac in the CI run of commit ae584f9.

An earlier run of the same target, in a clone of commit 1d4d546, gave 4.927 +- 0.087 MHz (4.540 MHz
worst), at most 0.31 dB of ripple and fc_err_pct from 0.001 to 0.35. Its model bench ran ngspice
without the sign-off start-up file, so its mismatch samples were not those of the other benches
(note "Start-up file of the model bench").
