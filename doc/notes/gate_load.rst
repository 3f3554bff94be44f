Gate-load dummies wired as drain loads
======================================

Failure
-------
The first LVS of the drawn unit rows against cells/ladder_bpf.spice failed on the eight
gate-load dummies of A.X1 and C.X1.

Cause
-----
The schematic listed each dummy as ``xgap AX1P VSS VSS VSS``, which puts the node on the drain
and VSS on the gate. Every dummy was an off device whose drain junction loaded the node, not the
finger gate that evens out the three, three and four unit inputs of A, B and C. Every simulation
before the drawn core carried that drain load.

Fix
---
The node is on the gate (``xgap VSS AX1P VSS VSS``, and VTUNE_F on drain, source and body of the
PMOS halves), as the rows draw them. The difference is a few fF on each side of A.X1 and C.X1. The resonator bench of
signoff/resonator.toml (benches/place_a.inc) carries the same loads for A's place, now at the
finger's present sizes (0.70 and 1.75 um, in place of 0.84 and 1.40 um).
