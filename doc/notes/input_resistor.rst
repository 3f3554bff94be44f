Input bias resistor value
=========================

Failure
-------
The first filter_tran run at tt gave a passband gain of -6.85 dB from the input pins, against
-6.02 dB from the input units' gates.

Cause
-----
The 20 kohm gate-bias resistors were drawn at 10 squares of res_high_po, as if it had the sheet
resistance of res_xhigh_po. At about 320 ohm a square they were near 3.2 kohm, against the
1.6 kohm reactance of the 2 pF coupling capacitor at 50 MHz, so the input network lost about
0.8 dB.

Fix
---
The resistors are 0.69 um by 42 um (62 squares, about 20 kohm), and the high-pass corner is back
near 4 MHz.
