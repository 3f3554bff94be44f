Two-tone intermodulation
========================

Failure
-------
filter_im3 gives -29.8 dBc at tt and -22.0 dBc at ff_cold for the specification's tones (100 mV
peak differential each at 49.5 and 50.5 MHz), against a limit of -32 dBc (full ``signoff run``,
schematic). Only ss_hot meets it. The first run at tt, with the input bias resistors too low,
gave -31.2 dBc at 0.8 dB less swing. The plan estimated -38 dBc at tt and -34 dBc at ff_cold.

Cause
-----
The products are the integrators' own third-order currents. An AC run at tt shows every node
swinging 0.49 to 0.54 times the input over 49 to 51 MHz, as planned, and the ota bench gives a
cubic term of -0.23 /V2 (differential input, at the tuned VTUNE_F). The self and cross
common-mode inverters nearly cancel each other's cubic terms, because their difference is three
fingers against the integrator's twenty. Six integrators, each at 50 mV per tone and raised by the
resonator transfer, account for about -33 dBc by hand, so the plan's estimate was optimistic
rather than a circuit being wrong.

Attempts
--------
Each attempt is a scratch run of filter_im3 at tt with its own tuning search (schematic, the
search converged in every case). Only the finger was changed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Finger (nfet / pfet, L)
     - IM3 at tt
     - Outcome
   * - 1
     - 0.84 / 1.40 um, 0.35 um
     - -29.9 dBc (-29.8 dBc in the full run)
     - the design as built
   * - 2
     - 1.20 / 2.00 um, 0.5 um
     - -31.0 dBc
     - misses, and breaks the specification's 0.35 um devices
   * - 3
     - 1.68 / 2.80 um, 0.7 um
     - -33.8 dBc
     - meets at tt, but breaks the specification's 0.35 um devices and is expected near -32 dBc
       at ff_cold, where the cubic term is largest

A DC fit of one finger at its trip point shows the same trend at 0.35 um with a wider pfet
(-1.0 /V2 per side at 1.40 um, -0.45 /V2 at 2.80 um at tt), but only 1.4 dB of improvement at
ff_cold (-1.05 to -0.89 /V2) and about 37% more current, which the 24 mW limit does not allow
(22.6 mW at tt now).

The full ``signoff run`` of the schematic shows the products following the integrator's cubic
term, which the ota bench measures at each corner from a five-point DC stencil:

.. list-table::
   :header-rows: 1

   * - Corner
     - cubic term (ota.cubic_per_v2)
     - IM3 (filter_im3.im3_dbc)
   * - ss_hot
     - -0.099 /V2
     - -36.8 dBc
   * - tt
     - -0.229 /V2
     - -29.8 dBc
   * - fs_hot
     - -0.210 /V2
     - -27.4 dBc
   * - sf_cold
     - -0.297 /V2
     - -28.2 dBc
   * - ff_cold
     - -0.353 /V2
     - -22.0 dBc

From ss_hot to tt the 7 dB step matches the ratio of the cubic terms. At ff_cold and fs_hot the
products are about 3 to 4 dB worse than the cubic term alone predicts. That remainder was not
identified in this work. The common-mode path of the pseudo-differential integrators (second-order
products at 1 MHz moving the bias of every inverter) is the first suspect, and a two-tone run of
one integrator with its loads at ff_cold is the run that would separate the two.

Status
------
The row stays in the pending list with its best figure. Within the specification's 0.35 um devices,
the node swing that the -6.02 dB passband gain sets and the power limit, no change found here
reaches -32 dBc at every corner.
