* half-width finger, the trim step of the fixed cross pair

.subckt finger_half IN OUT VSUP VSS
* whole finger counts step the q balance too coarsely, so one cross finger a side is halved
* 0.42/0.70 um are the kit's lvt minimum widths
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp OUT IN VSUP VSUP sky130_fd_pr__pfet_01v8_lvt w=0.70 l=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends finger_half
