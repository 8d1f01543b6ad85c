.subckt comparator VDD VSS INP INM VBCMP OUT

* first stage tail, four copies of the VBCMP unit
Xtail1 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, four fingers a side
* The wells sit at VDD, so body effect holds the tail about 0.3 V higher than a well tied to it
* would at ff, 125 C. With the poly loads below, the pair stays saturated with its gates at 20 mV.
* The gate-to-well charge then loads SENSE through the 20 kOhm sense switch, so the pair is kept
* at 20 um2 a side, where 40 um2 cost 2 ns of fold delay at ss.
Xinp1 pre_a INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinp2 pre_a INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinp3 pre_a INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinp4 pre_a INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinm1 pre_b INM tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinm2 pre_b INM tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinm3 pre_b INM tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinm4 pre_b INM tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* poly loads
* 133 kOhm holds pre_a and pre_b near 0.27 V. Diode loads held them near 0.45 V, which put the pair
* in triode below about 0.33 V at ff and moved the residue trip by 20 mV.
Xload_a pre_a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=133
Xload_b pre_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=133

* hysteresis current
* The hysteresis is set here, not in the latch, because a current ratio against the tail holds
* over corners where a latch width ratio does not. About 21 nA steered into the side that OUT
* already favours gives 1 to 1.4 mV, proportional to absolute temperature through the pair's gm.
Xhyst1 hyst1 VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xhyst2 hyst2 VBCMP hyst1 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xhyst3 hyst VBCMP hyst2 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xhold_a pre_a OUT hyst VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_b pre_b outb hyst VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kickback neutralisation
* The gate overlap of each hold switch kicks its pre node against the new decision when OUT moves,
* which stalled the edge at ff. A shorted copy on the opposite node carries twice that overlap, so the
* net kick now helps the edge. Keep the copies exactly the size of the hold switches.
Xneut_a pre_b OUT pre_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xneut_b pre_a outb pre_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, level shift up to the diode loads
* small inputs, because their gate charge on pre_a and pre_b sets much of the first-stage delay
Xtail5 tail2 VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail6 tail2 VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshift_a amp_b pre_a tail2 tail2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshift_b amp_a pre_b tail2 tail2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamp_a amp_a amp_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xamp_b amp_b amp_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled loads at 0.6 of the diodes, gain boost without latching
Xboost_a amp_a amp_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xboost_b amp_b amp_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* gain stage, short devices to keep the poles near 100 MHz
* mid loads at l=0.5 so the diodes stay out of triode at ff, 125 C
Xgain_a mid_a amp_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgain_b mid_b amp_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_a mid_a mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_b mid_b mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled loads at 0.42 of the diodes, less boost than the second stage for a faster mid node
Xmidboost_a mid_a mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmidboost_b mid_b mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch stage
* steer at 0.7 of the mid diodes holds the latch current down
Xsteer_a latch_a mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_b latch_b mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross devices at 0.7 of the diodes, a gain stage that never latches on its own
Xdiode_a latch_a latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdiode_b latch_b latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xcross_a latch_a latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_b latch_b latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* differential to single ended
* The sense devices are LVT, so at the latch diodes' gate voltage they carry several times the diodes'
* current, and drive moves fast near the trip. latch_b sits near ground while OUT is low, so the extra
* current flows only while OUT is high.
Xsense_a drive latch_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense_b mirror latch_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull drive mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer, sized for one kit gate and its wiring
* The first inverter is LVT. Standard devices at ss, -40 C and 1.62 V are both near threshold at the
* switching point of the slowly rising drive node, which cost about 3 ns of fold delay there.
Xinvp outb drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn outb drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutp OUT outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoutn OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
