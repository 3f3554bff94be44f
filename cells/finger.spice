* one-finger inverter, the repeated element of every transconductor

.subckt finger IN OUT VSUP VSS
* 0.84/1.40 um: narrower fingers lose the ss_hot to ff_cold tuning range
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp OUT IN VSUP VSUP sky130_fd_pr__pfet_01v8_lvt w=1.40 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends finger
