* one-finger inverter, the repeated element of every transconductor

.subckt finger IN OUT VSUP VSS
* pfet 2.5 times the nfet: the square terms of the two devices cancel near tt's overdrive,
* which lowers the common-mode products of a node
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xp OUT IN VSUP VSUP sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
.ends finger
