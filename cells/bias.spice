* follower sink reference and input common mode

.subckt bias NBIAS VCM VDD VTUNE_F VSS

* sink reference
* 28 kohm sets 30 uA at tt, 1 um wide for matching
xref VDD NBIAS VSS sky130_fd_pr__res_high_po w=1 l=86
* the follower sink device, so every mirror is 1:1
xdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode replica
* two fingers average the replica's threshold mismatch
xreplica1 VCM VCM VTUNE_F VSS finger
xreplica2 VCM VCM VTUNE_F VSS finger
* 2 pF decoupling
xdecouple VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends bias
