Follower headroom
=================

Failure
-------
lvt followers need about 0.5 V of gate-source voltage at 30 uA. At a node common mode of 0.62 V
(ff_cold, VTUNE_F near 1.30 V) the follower output then sits near 0.1 to 0.25 V, while the follower
sink (nfet_01v8, 2/1 um, mirrored from bias) needs 0.28 to 0.37 V of drain voltage to stay in
saturation.

Cause
-----
The sink's saturation voltage is set by its 30 uA and the bias mirror, and the threshold sum of an
lvt follower is too large for the lowest node common mode.

Fix
---
The Hughes followers and the detector followers are native nfet_03v3_nvt devices (6/0.5 um), which
run near zero gate-source voltage, so their outputs sit at or above the node common mode. The
Hughes capacitors were resized for the bias that follows (gate near the well) from the kit's C-V.
The headroom is a project row, sink_vds_min_v in filter_im3, at every corner.
