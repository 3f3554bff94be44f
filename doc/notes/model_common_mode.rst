Model blocks on the node common modes
=====================================

Failure
-------
In the first run of the model bench at the five corners, the model's centre frequency was within
0.05% of the transistors' at ss_hot but 1.03% below it at ff_cold and 0.74% below at sf_cold, so the
agreement depended on the corner. With B and C shorted, the model put resonator A at 49.48 MHz at
ff_cold, where the search had tuned the transistors to 50.00 MHz.

Cause
-----
benches/model_blocks.sp held every port on VCM. In the tuned filter the nodes sit 4 to 5 mV above
VCM at ff_cold (X1 at 0.7258 V, X2 at 0.7270 V, VCM 0.7219 V), and near the bottom of the tuning range
the inverters' transconductance moves by about 0.2% per mV: 5 mV more on VTUNE_F moved the model's
centre frequency by 0.95% at ff_cold.

Fix
---
The search now prints the mean common mode of the X1 nodes and of the X2 nodes at the final
setting (x1_cm_v, x2_cm_v), and the block deck holds each port on the common mode of its nodes. The
ff_cold error fell to 0.04%, and every corner came within 0.05% (signoff sim of the model bench at
the five corners, extracted resonator).
