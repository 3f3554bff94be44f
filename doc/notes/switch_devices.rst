Test switch devices
===================

Failure
-------
A transmission gate of regular nfet_01v8 and pfet_01v8 at L = 0.15 um conducted only about 2 uS per
um of width at VDD = 1.62 V with both sides near 0.95 V, so the 200 ohm on-resistance of the budget
was out of reach at sf_cold and ss_hot.

Cause
-----
At that common mode the nfet is near threshold and the pfet's well on VDD lifts its threshold to
about 0.9 V.

Fix
---
Both pass devices are lvt. At nfet 60 um (L = 0.15 um) and pfet 70 um (L = 0.35 um, the shortest
lvt pfet) scratch runs gave 171 to 173 ohm at ss_hot and sf_cold but 257 ohm at ss, -20 C and
1.62 V, a crossing that the specification's ranges allow. At nfet 75 um and pfet 100 um the worst
on-resistance over common modes of 0.6 to 1.0 V was 184 ohm at ss, -20 C, 138 ohm at sf_cold and
123 ohm at ss_hot (scratch decks of the cell alone). Every X1 carries one switch, so the added off
capacitance stays equal on the three resonators.
