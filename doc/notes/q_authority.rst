Q tuning authority
==================

Failure
-------
With both common-mode pairs of the Nauta transconductor on VTUNE_Q and the cross pair wider than the
self pair, VTUNE_Q moves the node loss only through the small difference of two large
conductances. The output conductance of a node spreads from about 0.11 gm_r (sf_cold, gain 28) to
0.22 gm_r (fs_hot, gain 14) in scratch runs of one finger, against a termination of 0.1 gm_r, and
the Q pin could correct only a few percent of that.

Cause
-----
Self and cross inverters on the same pin scale together, so the pin changes their difference by
the same fraction as it changes each of them.

Fix
---
The self inverters on VTUNE_Q (14 fingers a side) are wider than the cross inverters on VTUNE_Q
(2 fingers), so the pin adds about 12 fingers of loss that it scales directly. Fixed cross-coupled
inverters on VTUNE_F (15 fingers a side) supply the negative conductance that cancels this surplus
and the output conductance of the node. The common-mode conductance of a node is about 31 fingers,
1.55 gm_r, and only half of it follows VTUNE_Q, so the latch margin no longer depends on the pin.
The search now raises VTUNE_Q to add loss. It found VTUNE_Q - VTUNE_F from -0.084 V (fs_hot) to
+0.056 V (sf_cold) in the first filter_ac runs, so the window of the Q step is -0.20 to +0.20 V.
