* test short across a resonator's outer node pair

.subckt dishal_switch XP XN EN VDD VSS

* gate driver
* 1/2 um gives edges under 1 ns into the 0.3 pF of pass gates
xinv1_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass gate
* both devices are lvt because a regular pair at 1.62 V barely conducts with both sides near 0.95 V
* 75 um carries the short at the low common modes
xpass_n XP ENI XN VSS sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58
* 100 um carries it near 0.95 V at ss and -20 C, at 0.35 um since the lvt pfet has no shorter length
xpass_p XP ENB XN VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

.ends dishal_switch
