Tuning search and the sign of the loss
======================================

Failure
-------
In the first run of the shared search at tt, the bracket end VTUNE_Q - VTUNE_F = -0.10 V gave a
filter with negative loss. Its group delay at 50 MHz was -115 ns, and the search stopped there.

Cause
-----
Below the tuned VTUNE_Q the nodes are over-compensated. The magnitude of the gain at 50 MHz cannot
tell a negative loss from the mirror positive loss, so a bisection on the magnitude alone is not
monotonic over the window.

Fix
---
In the Q step a trial with a negative group delay counts as too little loss. The search then checks
the final setting: every node's common mode within 100 mV of VCM, and a positive group delay for
resonator A alone and for the whole filter. It fails the bench when any of these fails.
