* gyrator resonator: two nauta integrators in a loop and a mim pair on each node

.subckt resonator X1P X1N X2P X2N VTUNE_F VTUNE_Q VDD NBIAS VSS

* forward integrator, x1 to x2
xfwd X1P X1N X2P X2N VTUNE_F VTUNE_Q VDD NBIAS VSS nauta_ota
* return integrator, x2 to x1, inputs crossed for the loop inversion
xret X2N X2P X1P X1N VTUNE_F VTUNE_Q VDD NBIAS VSS nauta_ota

* floating node capacitors, 3.3 pF halves in antiparallel
* so both sides carry the same bottom plate
* 40.75 um tunes the extracted resonator to VTUNE_F 1.56 V at tt, and more capacitance
* raises VTUNE_F and with it the power at tt past its limit
xc1a X1P X1N sky130_fd_pr__cap_mim_m3_1 w=40.75 l=40.75
xc1b X1N X1P sky130_fd_pr__cap_mim_m3_1 w=40.75 l=40.75
xc2a X2P X2N sky130_fd_pr__cap_mim_m3_1 w=40.75 l=40.75
xc2b X2N X2P sky130_fd_pr__cap_mim_m3_1 w=40.75 l=40.75
.ends resonator
