Model records
=============

These records compare the ladder model (model version 0.2.0, doc "Ladder model") with the
transistor filter of the design with the capacitor trim. Every transistor figure comes from the
extracted resonator with its trim banks and the other blocks as schematics, and every model figure
from block parameters taken at the pins, node common modes and trim code that the transistor
filter's own search found at the same corner.

Agreement at the five corners
-----------------------------

From the model bench of the CI run of commit fa6a23d (``.ci/run`` from a fresh clone).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc, transistors and model
     - fc_err_pct
     - bw, transistors and model
     - noise, transistors and model
     - IM3, transistors and model
   * - tt
     - 3
     - 49.98, 49.99 MHz
     - 0.031
     - 4.933, 4.942 MHz
     - 211.6, 211.6 uV
     - -33.5, -34.1 dBc
   * - ss_hot
     - 1
     - 49.98, 50.03 MHz
     - 0.086
     - 4.921, 4.934 MHz
     - 254.2, 254.2 uV
     - -34.5, -34.7 dBc
   * - ff_cold
     - 7
     - 49.98, 49.97 MHz
     - 0.008
     - 4.947, 4.951 MHz
     - 167.4, 167.4 uV
     - -33.8, -34.4 dBc
   * - sf_cold
     - 4
     - 49.98, 50.02 MHz
     - 0.069
     - 4.939, 4.954 MHz
     - 173.1, 173.1 uV
     - -34.6, -34.6 dBc
   * - fs_hot
     - 6 (raised from 4)
     - 49.97, 49.97 MHz
     - 0.002
     - 4.919, 4.929 MHz
     - 208.8, 207.8 uV
     - -32.4, -32.7 dBc

The centre frequency agrees within 0.09%, the bandwidth within 0.3% and the noise within 0.5%. IM3
agrees within 0.6 dB at every corner. Before the trim the model was up to 5.6 dB better than the
transistors at ff_cold, where the common-mode path led; with every corner near tt's overdrive that
path is small, and the model's differential cubic terms carry the products. The CI run of commit
1dd71db, before the code raise, gave -30.2 dBc on both at fs_hot on code 4.

IM3 against tone amplitude
--------------------------

``make model-records RUN=...`` on the parameters of the same run writes build/records/im3_CORNER.csv
(10 to 200 mV peak per tone). The model's products rise by 40 dB a decade, since it takes one
Volterra step. The model reaches the specification's -32 dBc at 113 mV (tt), 117 mV (ss_hot),
115 mV (ff_cold), 116 mV (sf_cold) and 104 mV (fs_hot) per tone. The datasheet's IM3 curve draws
these lines with the transistor points of filter_im3 at 100 mV. No transistor run at other
amplitudes was made.

Output noise density
--------------------

The same command writes build/records/noise_CORNER.csv, the model's output density from 40 to
60 MHz. The datasheet's noise curve draws it over the filter_noise density of the same run.

Bandwidth and ripple under mismatch
-----------------------------------

``make model-montecarlo`` runs the model bench over 20 mismatch samples at tt (records configuration
"model_mismatch"), takes the standard deviation of every block parameter over the samples, and
draws 1000 ladders (seed 20250) in which each resonator and each unit instance gets its own draw.
Each ladder is tuned by the model's copy of the production search before it is measured. The run
below was made in the working tree of commit 1dd71db with the same commands as the target, its
signoff step at up to three samples at a time.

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
     - 4.930 MHz
     - 0.077 MHz
     - 4.584 to 5.121 MHz
     - 0.39 dB
     - 0
   * - transistors, filter_ac samples of the CI run
     - 20
     - 4.946 MHz
     - 0.055 MHz
     - 4.846 to 5.052 MHz
     - 0.032 dB
     - 0

No model sample leaves 4.25 to 5.75 MHz or exceeds 1.5 dB of ripple. The model's worst bandwidth
is 8.3% below 5 MHz, inside the -10% of the mismatch budget. In the same 20 samples the model bench
itself (every sample's own blocks put in every instance) gave fc_err_pct from 0.010 to 0.52, within
the 1% of row model_fc for every sample. The model holds the trim at the search's code only; the
search found code 3 in every sample.
