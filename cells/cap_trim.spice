* switched capacitor bank on one node pair, three binary bits

.subckt cap_trim XP XN CT2 CT1 CT0 VDD VSS

* unit mim 29.5 um, about 12% of the node at tt: bottom plates on the inner nodes
* bit 0: 1 unit a side
xc0p1 XP T0P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0n1 XN T0N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* series and ground switches scale with the bit, so every bit has the same
* loss per unit of capacitance; 50 um keeps the top code's loss under 5% of the
* termination at ss_hot, with 1.62 V of gate drive
xs0 T0P CT0 T0N VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xg0p T0P CT0 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xg0n T0N CT0 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
* dc path of an off bit's inner node, about 250 kohm: 1% of the termination's
* conductance on the node; two in series because l = 8 um is the longest bin at ss
xh0p1 T0P VDD H0P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0p2 H0P VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n1 T0N VDD H0N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n2 H0N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1: 2 units a side
xc1p1 XP T1P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc1p2 XP T1P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc1n1 XN T1N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc1n2 XN T1N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xs1 T1P CT1 T1N VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
xg1p T1P CT1 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
xg1n T1N CT1 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58
xh1p1 T1P VDD H1P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p2 H1P VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n1 T1N VDD H1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n2 H1N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2: 4 units a side
xc2p1 XP T2P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2p2 XP T2P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2p3 XP T2P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2p4 XP T2P sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2n1 XN T2N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2n2 XN T2N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2n3 XN T2N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc2n4 XN T2N sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xs2 T2P CT2 T2N VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58.0 as=58.0 pd=400.58 ps=400.58
xg2p T2P CT2 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58.0 as=58.0 pd=400.58 ps=400.58
xg2n T2N CT2 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58.0 as=58.0 pd=400.58 ps=400.58
xh2p1 T2P VDD H2P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p2 H2P VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n1 T2N VDD H2N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n2 H2N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cap_trim
