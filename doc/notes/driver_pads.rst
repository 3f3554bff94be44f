Test switch driver rules
========================

Failure
-------
The first drawing of the test switch's gate driver failed DRC twice. The KLayout deck reported
nsdm.1 and psdm.1 (implant spacing under 0.38 um) between the two diffusions of each inverter pair,
and Magic reported licon.9 with psdm.5a (poly contact to p diffusion under 0.235 um) at the gate pads
of the driver pfets.

Cause
-----
Each diffusion of a pair had its own implant box, and the two boxes were 0.02 um apart. The gate
pads were placed 0.19 um from the diffusion, the spacing of a poly contact to n diffusion, which is
too close beside p+.

Fix
---
One implant box covers both diffusions of a pair. The gate pads sit 0.32 um from the diffusion on
both pairs, so the contact is 0.235 um clear of it.
