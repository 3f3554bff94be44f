* gyrator resonator: two nauta integrators in a loop, a mim pair and a trim bank on each node

.subckt resonator X1P X1N X2P X2N VTUNE_F VTUNE_Q VDD NBIAS VSS CT2 CT1 CT0

* forward integrator, x1 to x2
xfwd X1P X1N X2P X2N VTUNE_F VTUNE_Q VDD NBIAS VSS nauta_ota
* return integrator, x2 to x1, inputs crossed for the loop inversion
xret X2N X2P X1P X1N VTUNE_F VTUNE_Q VDD NBIAS VSS nauta_ota

* fixed floating node capacitors, halves in antiparallel so both sides carry the same bottom plate
* sized for the slow corners on code 0 and tt on code 3
xc1a X1P X1N sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0
xc1b X1N X1P sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0
xc2a X2P X2N sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0
xc2b X2N X2P sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0

* trim banks on one code: both nodes scale together, so the resonator's
* admittance at X1, and with it every coupling ratio, holds at every code
xt1 X1P X1N CT2 CT1 CT0 VDD VSS cap_trim
xt2 X2P X2N CT2 CT1 CT0 VDD VSS cap_trim
.ends resonator
