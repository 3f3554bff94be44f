Poly resistor heads
===================

Failure
-------
The first drawing of the detector's sense resistors failed DRC in both decks at the four heads that
carry metal (met1.4 and met1.5, met1 enclosure of mcon of 0.03 um and of 0.06 um on one of two
adjacent edges).

Cause
-----
The row of mcons was centred on the whole 2.08 um poly head, while met1 stopped short of the poly
end as in the kit's res_high_po generator. The outermost mcon was left 0.025 um inside met1.

Fix
---
The mcons are centred on the 2.0 um licon slot, as the kit draws them, and met1 ends 0.025 um short
of the poly on both sides, which leaves 0.07 um beyond the outer mcons. The segment helper in
layout/rectifier.py draws every res_high_po of the detector, the bias cell and the input network
that way.

Note that Magic extracts each segment with the length of its 66/13 marker, because the heads take
0.08 um of the marker at each end and the device line adds 0.16 um back. A resistor drawn as
straight segments joined on li therefore matches its schematic length once LVS merges the series
segments (26 of 25 um for 650 um in the detector).
