* full-wave level detector on A.X1 with its common-mode reference

.subckt rectifier INP INN DETP DETN VDD NBIAS VSS

* rectifying pair
* native devices run near zero vgs, which leaves the sink its headroom at a 0.62 V common mode
* 6 um keeps the gate load near 7 fF per side
xpos VDD INP DETP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xneg VDD INN DETP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the follower sink device
xsink_p DETP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 pF settles in about 30 ns
xhold_p DETP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* input common mode
* 650 um of 0.35 um poly stays above 500 kohm at the low resistor corner
xsense_p INP MID VSS sky130_fd_pr__res_high_po w=0.35 l=650
xsense_n INN MID VSS sky130_fd_pr__res_high_po w=0.35 l=650
* 0.1 pF with 320 kohm settles well within the first microsecond
xmid_cap MID VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* reference pair
xref_p VDD MID DETN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_n VDD MID DETN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_n DETN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n DETN VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends rectifier
