* nauta integrator with hughes feed-forward compensation

.subckt nauta_ota INP INN OUTP OUTN VTUNE_F VTUNE_Q VDD NBIAS VSS

* main pair, 20 fingers each: gm_r = 20 units, so every ratio is a finger count
xmainp1 INP OUTN VTUNE_F VSS finger
xmainp2 INP OUTN VTUNE_F VSS finger
xmainp3 INP OUTN VTUNE_F VSS finger
xmainp4 INP OUTN VTUNE_F VSS finger
xmainp5 INP OUTN VTUNE_F VSS finger
xmainp6 INP OUTN VTUNE_F VSS finger
xmainp7 INP OUTN VTUNE_F VSS finger
xmainp8 INP OUTN VTUNE_F VSS finger
xmainp9 INP OUTN VTUNE_F VSS finger
xmainp10 INP OUTN VTUNE_F VSS finger
xmainp11 INP OUTN VTUNE_F VSS finger
xmainp12 INP OUTN VTUNE_F VSS finger
xmainp13 INP OUTN VTUNE_F VSS finger
xmainp14 INP OUTN VTUNE_F VSS finger
xmainp15 INP OUTN VTUNE_F VSS finger
xmainp16 INP OUTN VTUNE_F VSS finger
xmainp17 INP OUTN VTUNE_F VSS finger
xmainp18 INP OUTN VTUNE_F VSS finger
xmainp19 INP OUTN VTUNE_F VSS finger
xmainp20 INP OUTN VTUNE_F VSS finger
xmainn1 INN OUTP VTUNE_F VSS finger
xmainn2 INN OUTP VTUNE_F VSS finger
xmainn3 INN OUTP VTUNE_F VSS finger
xmainn4 INN OUTP VTUNE_F VSS finger
xmainn5 INN OUTP VTUNE_F VSS finger
xmainn6 INN OUTP VTUNE_F VSS finger
xmainn7 INN OUTP VTUNE_F VSS finger
xmainn8 INN OUTP VTUNE_F VSS finger
xmainn9 INN OUTP VTUNE_F VSS finger
xmainn10 INN OUTP VTUNE_F VSS finger
xmainn11 INN OUTP VTUNE_F VSS finger
xmainn12 INN OUTP VTUNE_F VSS finger
xmainn13 INN OUTP VTUNE_F VSS finger
xmainn14 INN OUTP VTUNE_F VSS finger
xmainn15 INN OUTP VTUNE_F VSS finger
xmainn16 INN OUTP VTUNE_F VSS finger
xmainn17 INN OUTP VTUNE_F VSS finger
xmainn18 INN OUTP VTUNE_F VSS finger
xmainn19 INN OUTP VTUNE_F VSS finger
xmainn20 INN OUTP VTUNE_F VSS finger

* self common-mode inverters on VTUNE_Q, 12 fingers a side
* VTUNE_Q scales their loss directly, which is the Q authority
xselfp1 OUTP OUTP VTUNE_Q VSS finger
xselfp2 OUTP OUTP VTUNE_Q VSS finger
xselfp3 OUTP OUTP VTUNE_Q VSS finger
xselfp4 OUTP OUTP VTUNE_Q VSS finger
xselfp5 OUTP OUTP VTUNE_Q VSS finger
xselfp6 OUTP OUTP VTUNE_Q VSS finger
xselfp7 OUTP OUTP VTUNE_Q VSS finger
xselfp8 OUTP OUTP VTUNE_Q VSS finger
xselfp9 OUTP OUTP VTUNE_Q VSS finger
xselfp10 OUTP OUTP VTUNE_Q VSS finger
xselfp11 OUTP OUTP VTUNE_Q VSS finger
xselfp12 OUTP OUTP VTUNE_Q VSS finger
xselfn1 OUTN OUTN VTUNE_Q VSS finger
xselfn2 OUTN OUTN VTUNE_Q VSS finger
xselfn3 OUTN OUTN VTUNE_Q VSS finger
xselfn4 OUTN OUTN VTUNE_Q VSS finger
xselfn5 OUTN OUTN VTUNE_Q VSS finger
xselfn6 OUTN OUTN VTUNE_Q VSS finger
xselfn7 OUTN OUTN VTUNE_Q VSS finger
xselfn8 OUTN OUTN VTUNE_Q VSS finger
xselfn9 OUTN OUTN VTUNE_Q VSS finger
xselfn10 OUTN OUTN VTUNE_Q VSS finger
xselfn11 OUTN OUTN VTUNE_Q VSS finger
xselfn12 OUTN OUTN VTUNE_Q VSS finger

* fixed negative conductance on VTUNE_F, 15 fingers a side
* cancels the output conductance of the node plus the self surplus at VTUNE_Q = VTUNE_F
xcrossfp1 OUTN OUTP VTUNE_F VSS finger
xcrossfp2 OUTN OUTP VTUNE_F VSS finger
xcrossfp3 OUTN OUTP VTUNE_F VSS finger
xcrossfp4 OUTN OUTP VTUNE_F VSS finger
xcrossfp5 OUTN OUTP VTUNE_F VSS finger
xcrossfp6 OUTN OUTP VTUNE_F VSS finger
xcrossfp7 OUTN OUTP VTUNE_F VSS finger
xcrossfp8 OUTN OUTP VTUNE_F VSS finger
xcrossfp9 OUTN OUTP VTUNE_F VSS finger
xcrossfp10 OUTN OUTP VTUNE_F VSS finger
xcrossfp11 OUTN OUTP VTUNE_F VSS finger
xcrossfp12 OUTN OUTP VTUNE_F VSS finger
xcrossfp13 OUTN OUTP VTUNE_F VSS finger
xcrossfp14 OUTN OUTP VTUNE_F VSS finger
xcrossfp15 OUTN OUTP VTUNE_F VSS finger
xcrossfn1 OUTP OUTN VTUNE_F VSS finger
xcrossfn2 OUTP OUTN VTUNE_F VSS finger
xcrossfn3 OUTP OUTN VTUNE_F VSS finger
xcrossfn4 OUTP OUTN VTUNE_F VSS finger
xcrossfn5 OUTP OUTN VTUNE_F VSS finger
xcrossfn6 OUTP OUTN VTUNE_F VSS finger
xcrossfn7 OUTP OUTN VTUNE_F VSS finger
xcrossfn8 OUTP OUTN VTUNE_F VSS finger
xcrossfn9 OUTP OUTN VTUNE_F VSS finger
xcrossfn10 OUTP OUTN VTUNE_F VSS finger
xcrossfn11 OUTP OUTN VTUNE_F VSS finger
xcrossfn12 OUTP OUTN VTUNE_F VSS finger
xcrossfn13 OUTP OUTN VTUNE_F VSS finger
xcrossfn14 OUTP OUTN VTUNE_F VSS finger
xcrossfn15 OUTP OUTN VTUNE_F VSS finger

* followers, one per input phase
* native devices sit near zero vgs, which leaves the sink its 0.3 V of vdsat at a 0.62 V input
xfolp VDD INP FOLP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfoln VDD INN FOLN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 30 uA sinks, mirrored from bias
xsinkp FOLP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn FOLN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hughes capacitors: gate on the output, channel and well on the opposite follower
* sized from the kit c-v near zero gate to well (2.1 fF/um2) against the main pair's cgd, which grows with the 1.75 um pfet
xccn FOLN OUTN FOLN FOLN sky130_fd_pr__pfet_01v8_lvt w=5.47 l=4 nf=1 ad=1.5863 as=1.5863 pd=11.52 ps=11.52
xccp FOLP OUTP FOLP FOLP sky130_fd_pr__pfet_01v8_lvt w=5.47 l=4 nf=1 ad=1.5863 as=1.5863 pd=11.52 ps=11.52

.ends nauta_ota
