.subckt integrator VDD VSS X SENSE COMP INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 plate1 plate2 integrate1 integrate2

* capacitor units, top plate on c0
* 22.21 um square gives 1 pF with the 0.15 um edge allowance
Xc1a plate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc1b plate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc1c plate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc1d plate1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc2a plate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc2b plate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc2c plate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xc2d plate2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* integrate switches
* nfet 0.42/2 keeps its channel charge small on X
* pfet halves pass little but return junction current to the held plate at 125 C
Xint1n X integrate1 plate1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xint1p X integrate1_n plate1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xint2n X integrate2 plate2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xint2p X integrate2_n plate2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense switches
* 0.42/2 for leakage, about 20 kOhm on
Xsense1n SENSE sense1 plate1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense1p SENSE sense1_n plate1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense2n SENSE sense2 plate2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense2p SENSE sense2_n plate2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switches
* 0.42/2 stays under 25 kOhm at every corner, about 0.1 us with 4 pF
Xreset1 plate1 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset2 plate2 reset2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump switch
* 0.42/4 for leakage, X holds only tens of fF
Xdump X dump VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* control inputs
Xclear_inv CLEAR VSS VSS VDD VDD clear_n sky130_fd_sc_hd__inv_1
Xintegrate_inv INTEGRATE VSS VSS VDD VDD integrate_n sky130_fd_sc_hd__inv_1
Xrun integrate_n CLEAR VSS VSS VDD VDD run sky130_fd_sc_hd__nor2_1

* fold counter
* the flops need a sharp clock, because a slow edge let charge sharing flip a master latch at ss, -40 C
Xclock COMP INTEGRATE VSS VSS VDD VDD gated_clock sky130_fd_sc_hd__and2_1
Xclock_buf gated_clock VSS VSS VDD VDD count_clock sky130_fd_sc_hd__clkbuf_4
Xgray0 count_clock next0 clear_n VSS VSS VDD VDD gray0 sky130_fd_sc_hd__dfrtp_1
Xgray1 count_clock next1 clear_n VSS VSS VDD VDD gray1 sky130_fd_sc_hd__dfrtp_1
Xgray2 count_clock next2 clear_n VSS VSS VDD VDD gray2 sky130_fd_sc_hd__dfrtp_1

* gray next state, one bit changes per count
Xhigh_pair gray2 gray1 VSS VSS VDD VDD high_pair sky130_fd_sc_hd__xor2_1
Xparity high_pair gray0 VSS VSS VDD VDD parity sky130_fd_sc_hd__xor2_1
Xnext0 high_pair VSS VSS VDD VDD next0 sky130_fd_sc_hd__inv_1
Xgray0_inv gray0 VSS VSS VDD VDD gray0_n sky130_fd_sc_hd__inv_1
Xcarry1 parity gray0 VSS VSS VDD VDD carry1 sky130_fd_sc_hd__and2_1
Xcarry2 parity gray0_n VSS VSS VDD VDD carry2 sky130_fd_sc_hd__and2_1
Xnext1 gray1 carry1 VSS VSS VDD VDD next1 sky130_fd_sc_hd__xor2_1
Xnext2 gray2 carry2 VSS VSS VDD VDD next2 sky130_fd_sc_hd__xor2_1

* fold outputs
Xfolds0 gray0 VSS VSS VDD VDD FOLDS0 sky130_fd_sc_hd__buf_1
Xfolds1 gray1 VSS VSS VDD VDD FOLDS1 sky130_fd_sc_hd__buf_1
Xfolds2 gray2 VSS VSS VDD VDD FOLDS2 sky130_fd_sc_hd__buf_1

* swap delays
* each stage is a long-channel inverter into a kit inverter, its node loaded by the drains of two
* off devices, about 2.5 ns at tt
* dlygate4sd3_1 is avoided because its hvt bin fails the model check at ss, -40 C
Xslow1n slow1 parity VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow1p slow1 parity VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload1n slow1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload1p slow1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlate1 slow1 VSS VSS VDD VDD late1 sky130_fd_sc_hd__inv_1

Xslow2n slow2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow2p slow2 late1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2n slow2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2p slow2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmid2 slow2 VSS VSS VDD VDD mid2 sky130_fd_sc_hd__inv_1

Xslow3n slow3 mid2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow3p slow3 mid2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload3n slow3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3p slow3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmid3 slow3 VSS VSS VDD VDD mid3 sky130_fd_sc_hd__inv_1

Xslow4n slow4 mid3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow4p slow4 mid3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload4n slow4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload4p slow4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlate2 slow4 VSS VSS VDD VDD late2 sky130_fd_sc_hd__inv_1

Xslow5n slow5 late2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow5p slow5 late2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload5n slow5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload5p slow5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlate3 slow5 VSS VSS VDD VDD late3 sky130_fd_sc_hd__inv_1

* enable delay
Xslow6n slow6 run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslow6p slow6 run VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload6n slow6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload6p slow6 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrun_late slow6 VSS VSS VDD VDD run_late sky130_fd_sc_hd__inv_1

* switch drivers
* a switch that must open at the swap takes the undelayed parity, one that closes takes a late copy
Xparity_inv parity VSS VSS VDD VDD parity_n sky130_fd_sc_hd__inv_1
Xlate1_inv late1 VSS VSS VDD VDD late1_n sky130_fd_sc_hd__inv_1
Xlate2_inv late2 VSS VSS VDD VDD late2_n sky130_fd_sc_hd__inv_1
Xlate3_inv late3 VSS VSS VDD VDD late3_n sky130_fd_sc_hd__inv_1
Xenable run run_late VSS VSS VDD VDD enable_n sky130_fd_sc_hd__nand2_1

Xdrive_int1 parity late3 enable_n VSS VSS VDD VDD integrate1 sky130_fd_sc_hd__nor3_1
Xdrive_int1_n integrate1 VSS VSS VDD VDD integrate1_n sky130_fd_sc_hd__inv_1
Xdrive_int2 parity_n late3_n enable_n VSS VSS VDD VDD integrate2 sky130_fd_sc_hd__nor3_1
Xdrive_int2_n integrate2 VSS VSS VDD VDD integrate2_n sky130_fd_sc_hd__inv_1

Xdrive_sense1 parity late1 VSS VSS VDD VDD sense1 sky130_fd_sc_hd__nor2_1
Xdrive_sense1_n sense1 VSS VSS VDD VDD sense1_n sky130_fd_sc_hd__inv_1
Xdrive_sense2 parity_n late1_n VSS VSS VDD VDD sense2 sky130_fd_sc_hd__nor2_1
Xdrive_sense2_n sense2 VSS VSS VDD VDD sense2_n sky130_fd_sc_hd__inv_1

Xdrive_reset1_n late1 late2 CLEAR VSS VSS VDD VDD reset1_n sky130_fd_sc_hd__nor3_1
Xdrive_reset1 reset1_n VSS VSS VDD VDD reset1 sky130_fd_sc_hd__inv_1
Xdrive_reset2_n late1_n late2_n CLEAR VSS VSS VDD VDD reset2_n sky130_fd_sc_hd__nor3_1
Xdrive_reset2 reset2_n VSS VSS VDD VDD reset2 sky130_fd_sc_hd__inv_1

Xdrive_dump run run_late VSS VSS VDD VDD dump sky130_fd_sc_hd__nor2_1

.ends integrator
