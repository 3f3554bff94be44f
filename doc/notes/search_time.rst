Time of the tuning search
=========================

Failure
-------
The CI run of the design with the extracted resonator took 40 minutes on 8 cores, against the
30 minutes aimed at.

Cause
-----
Every bench runs the filter's tuning search in its own ngspice run, so about 110 runs of the whole
filter are made in CI. Each run first spends about 45 s expanding the kit's device subcircuits
(ngspice's "Subckt and Param expansion time" for about 1,500 devices at tt, alone on the machine),
and the search then made 52 trials of an operating point and a three-point AC analysis, about 1.2 s
each. The unit bench repeated all of this 25 times (five corners and 20 mismatch samples) to print
two block figures.

Fix
---
The search keeps its brackets and its checks but closes in by regula falsi with the Illinois rule
after a few halvings, and its second pass starts from a 50 mV bracket around the first answer: 33
trials in place of 52. filter_ac at tt, ss_hot, ff_cold, sf_cold and fs_hot found the pins of the
bisection within 0.2 mV, and its gain at 50 MHz now lands within 0.002 dB of -6.02 dB (it was up to
0.04 dB away). The unit and integrator beside the filter moved from the unit bench into filter_ac,
which prints unit_gm_us, unit_go_us and gm_ratio over the same corners and samples, so the unit
bench is gone.
