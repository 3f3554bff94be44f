* tuning pin regulator: error amplifier on VDDH, native follower from VDD or VDDH

* the loop closes through the parent's wiring (OUT to FB), so the tune_reg bench can open it there
.subckt tune_reg IN OUT EN VDDH VDD VSS NBIAS
xen EN NBIAS NG EN_H ENB_H VDDH VDD VSS tune_reg_enable
xsupply IN NG EN_H ENB_H DRAIN VDDH VDD VSS tune_reg_supply
xloop IN OUT OUT NG EN_H ENB_H DRAIN VDDH VDD VSS tune_reg_loop
.ends tune_reg

.subckt tune_reg_enable EN NBIAS NG EN_H ENB_H VDDH VDD VSS
xinv_p ENB_L EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n ENB_L EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p EN_L ENB_L VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n EN_L ENB_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* level shifter, 4 um pull-downs against a 1 um cross pair
xls_n1 ENB_H EN_L VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_n2 EN_H ENB_L VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_p1 ENB_H EN_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_p2 EN_H ENB_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias gates follow NBIAS while enabled and sit at VSS otherwise
xng_pass NBIAS EN_L NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng_off NG ENB_L VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tune_reg_enable

.subckt tune_reg_loop IN OUT FB NG EN_H ENB_H DRAIN VDDH VDD VSS

* first stage
* native inputs, whose body effect at 1.3 to 1.93 V leaves the tail its headroom
* small inputs and wide loads keep the inputs saturated at 1.93 V, VDDH 3.0 V and -20 C
* both drains sit at the diode's voltage, so neither VDDH nor the pin voltage moves the offset
xin_fb LD FB TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin_in V1 IN TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld_d LD LD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xld_o V1 LD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* tail, one copy of the core's sink device (30 uA)
xtail0 TAIL NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv1_off V1 EN_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, drives the follower's gate
* four times the load device against two sink copies, so it balances at the diode's voltage
xcs GATE V1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* thick cascode on VDD keeps the thin sink copies below 1 V of drain
xcs_casc GATE VDD CS_S VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcs_sink0 CS_S NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs_sink1 CS_S NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_off GATE ENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* miller compensation with its nulling resistor, set by the idle margin at fs_hot
xcc GATE CZ sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrz CZ V1 VSS sky130_fd_pr__res_high_po w=1 l=8

* follower, its drain on VDD or VDDH from tune_reg_supply
* 8 x 100 um puts the gate within 0.25 V of the pin at 25 mA, so 1.93 V leaves the second stage
* its headroom from VDDH 3.0 V
xfollow0 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow1 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow2 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow3 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow4 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow5 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow6 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfollow7 DRAIN GATE OUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* least load
* 8 sink copies (about 0.25 mA) keep the follower's transconductance, and the idle phase margin,
* with the pin drawing nothing; OUT has no decoupling, which would lower the idle output pole
xleast0 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast1 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast2 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast3 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast4 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast5 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast6 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleast7 OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tune_reg_loop

.subckt tune_reg_supply IN NG EN_H ENB_H DRAIN VDDH VDD VSS

* threshold, 0.9 VDD
* the follower runs from VDD while IN is below it; 17 kohm shorted in VDDH mode lowers it by about
* 15 mV, so a code at the threshold does not toggle the supply
xdiv_top VDD LIMIT VSS sky130_fd_pr__res_high_po w=0.35 l=20
xdiv_bot LIMIT HYST VSS sky130_fd_pr__res_high_po w=0.35 l=172
xdiv_hyst HYST DIV_EN VSS sky130_fd_pr__res_high_po w=0.35 l=18
xhyst HYST SEL_H DIV_EN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv_en DIV_EN EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mode comparator, IN against LIMIT
* native inputs at 1.2 to 1.98 V; 4 uA a stage, since the supply changes only as a code crosses
xcmp_in CMP_D IN CMP_T VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ref CMP_O LIMIT CMP_T VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ld_d CMP_D CMP_D VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_ld_o CMP_O CMP_D VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_tail CMP_T NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_cs CMP_L CMP_O VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_casc CMP_L VDD CMP_S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_sink CMP_S NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel SEL_H CMP_L VDDH VSS tune_reg_inv
xsel_bar SEL_L SEL_H VDDH VSS tune_reg_inv

* ramp of the VDDH follower's gate, about 1 uA
* DRAIN then moves at about 3 V/us, slowly enough for the loop to follow it from VDD to VDDH
xramp_bias RAMP_B RAMP_B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_bias_casc RAMP_B VDD RAMP_BS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_bias_sink RAMP_BS NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_up RAMP_U RAMP_B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_up_sw GATE_H SEL_L RAMP_U VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_down_sw GATE_H SEL_L RAMP_D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_down_casc RAMP_D VDD RAMP_DS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_down RAMP_DS NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_off GATE_H ENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDH follower, lifts DRAIN above VDD in VDDH mode
xfrom_vddh0 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh1 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh2 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh3 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh4 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh5 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh6 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh7 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh8 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh9 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh10 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vddh11 VDDH GATE_H DRAIN VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* ideal diode from VDD
* DRAIN and VDD are halved so that thin inputs can compare them. The VDD half is set 15 mV high
* (DRAIN scale) while the switch is closed and at VDD while it is open, so it opens before much
* current flows back into VDD and, with mismatch, does not chatter at light load
xdrain_top DRAIN DRAIN_HALF VSS sky130_fd_pr__res_high_po w=1 l=300
xdrain_bot DRAIN_HALF HALF_EN VSS sky130_fd_pr__res_high_po w=1 l=300
xvdd_top VDD VDD_HALF VSS sky130_fd_pr__res_high_po w=1 l=297.5
xvdd_bot VDD_HALF VDD_HYST VSS sky130_fd_pr__res_high_po w=1 l=300
xvdd_hyst VDD_HYST HALF_EN VSS sky130_fd_pr__res_high_po w=1 l=2.5
xvdd_short VDD_HYST DIO_B HALF_EN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one switch under both halves, so its drop moves them alike
xhalf_en HALF_EN EN_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdio_in DIO_D DRAIN_HALF DIO_T VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdio_ref DIO_O VDD_HALF DIO_T VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdio_ld_d DIO_D DIO_D VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio_ld_o DIO_O DIO_D VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio_tail DIO_T NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_cs DIO_L DIO_O VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdio_casc DIO_L VDD DIO_S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_sink DIO_S NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_buf1 DIO_B DIO_L VDDH VSS tune_reg_inv
xdio_buf2 DIO_C DIO_B VDDH VSS tune_reg_inv
* gate driver on DRAIN, so the open switch's gate sits at DRAIN; a weak pull-up opens it over about
* 100 ns, so the current moves to the VDDH follower without a step on DRAIN
xdio_drv_p GATE_L DIO_C DRAIN DRAIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_drv_n GATE_L DIO_C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* thin pfet with its n-well on DRAIN: VDD at 1.62 V turns it on fully, and with its gate at DRAIN
* no terminal is more than 1.8 V from the gate
xfrom_vdd0 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd1 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd2 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd3 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd4 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd5 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd6 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd7 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd8 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd9 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd10 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd11 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd12 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd13 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd14 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd15 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd16 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd17 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd18 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xfrom_vdd19 DRAIN GATE_L VDD DRAIN sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

.ends tune_reg_supply

.subckt tune_reg_inv OUT IN VSUP VSS
xp OUT IN VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tune_reg_inv
