Finger width and the tuning range
=================================

Failure
-------
With the one-finger inverter drawn at nfet_01v8_lvt 0.42 um and pfet_01v8_lvt 0.70 um (L = 0.35 um),
the frequency tuning range does not cover the corners. A scratch run of one finger at its own trip
point gave 114 uS at ss, 85 C and VTUNE_F = 1.98 V, but 98.8 uS at ff, -20 C and 1.30 V. With the
capacitor corners (+11.5% and -11%) the slowest corner then needs more gm at the top of the pin than
the fastest corner has at the bottom, so no MIM value serves both.

Cause
-----
The narrow lvt devices have a much wider threshold spread over corners than the 6/10 um inverter of
the tuning table. The ratio of top-of-range gm at ss_hot to bottom-of-range gm at ff_cold, each over
its capacitor corner, was 0.92 at 0.42 um and 1.16 at 0.84 um (1.22 at 6 um).

Fix
---
The finger is nfet 0.84 um and pfet 1.40 um, still one instance per finger and still the ratio
reference of every transconductor. gm per finger is about 225 uS at tt and VTUNE_F = 1.55 V. In the
first filter_ac run of every corner the search found VTUNE_F between 1.33 V (ff_cold) and 1.87 V
(ss_hot), and the MIM value was then raised by 1.5% to centre that spread in the pin's range.
