Crossings
=========

The five corners of the specification's limits put slow transistors with high passives and fast
transistors with low passives. The specification's ranges also allow the crossings below, and each
block's shortest bench is run there once, outside CI, with ``make crossings``. It runs
crossings/crossings.toml, which includes signoff/ladder_bpf.toml and adds the four corners, so every
row of the filter applies there too. CI's loop over signoff/ does not see that file.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot_lowpass
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_highpass
     - ff
     - 1.98 V
     - -20 C
     - high

The benches are filter_ac (ladder_bpf and bias, with the unit and integrator figures of finger and
gm_unit beside the filter), resonator, ota (nauta_ota), switch (dishal_switch), pin_grid (the
common-mode latch over both pins) and test_mode (rectifier). Each tunes the filter with its own
search.

Results
-------
``make crossings`` on a clone of commit ae584f9 (the design with 40.75 um MIM halves, the tuning
search by regula falsi and every run on KLU), with the extracted resonator in every filter bench
(the other blocks as schematics) and no mismatch samples. It took 258 s at three benches at a time.
Every row of the specification was met at every crossing. The project row tune_q_margin was missed
at ff_hot, where VTUNE_Q is 19 mV above the bottom of its pin (note "Tuning margin"), so the make
target ends with an error. The run before the faster search (the same design, bisection and Sparse
1.3) gave the pins within 1 mV of these and figures that differ from these by at most two in their
last printed digit (resonator_q 9.88 in place of 9.90 at ss_cold, for one).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_hot_lowpass
     - ff_cold_highpass
   * - VTUNE_F (filter_ac)
     - 1.765 V
     - 1.368 V
     - 1.664 V
     - 1.472 V
   * - VTUNE_Q (filter_ac)
     - 1.826 V
     - 1.319 V (tune_q_margin missed)
     - 1.696 V
     - 1.509 V
   * - fc
     - 49.99 MHz
     - 49.97 MHz
     - 49.98 MHz
     - 49.99 MHz
   * - bw
     - 4.945 MHz
     - 4.932 MHz
     - 4.939 MHz
     - 4.946 MHz
   * - ripple
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
   * - atten_40, atten_60
     - 39.5, 34.1 dB
     - 39.4, 34.1 dB
     - 39.5, 34.2 dB
     - 39.5, 34.1 dB
   * - group delay
     - 128.5 ns
     - 128.4 ns
     - 128.6 ns
     - 128.4 ns
   * - resonator_f0, resonator_q
     - 50.00 MHz, 9.90
     - 50.00 MHz, 10.03
     - 50.00 MHz, 10.02
     - 50.00 MHz, 10.12
   * - test_peak, peak level, edge
     - 49.83 MHz, 8.5 mV, 7.2 dB
     - 49.80 MHz, 5.1 mV, 6.8 dB
     - 49.87 MHz, 5.2 mV, 7.4 dB
     - 49.78 MHz, 8.9 mV, 7.0 dB
   * - integrator phase, cubic term (ota)
     - 0.42 mrad, -0.25 /V2
     - 0.51 mrad, -0.25 /V2
     - 0.11 mrad, -0.17 /V2
     - 0.12 mrad, -0.29 /V2
   * - unit gm, go (filter_ac)
     - 255 uS, 10.3 uS
     - 208 uS, 13.6 uS
     - 206 uS, 10.0 uS
     - 255 uS, 11.7 uS
   * - pin square: worst common mode, well margin
     - 0.158 V, 0.378 V
     - 0.129 V, 0.341 V
     - 0.140 V, 0.350 V
     - 0.133 V, 0.366 V
   * - switch on-resistance
     - 184 ohm
     - 74 ohm
     - 123 ohm
     - 16 ohm

The unit ratio was 20.0 at every crossing. No block stopped working at a crossing. The switch is
closest to its 200 ohm budget at ss_cold, which is why it was sized there (note "Test switch
devices"). filter_im3, filter_noise, filter_tran and filter_step were not run at the crossings.
