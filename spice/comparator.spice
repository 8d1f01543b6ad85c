.subckt comparator VDD VSS INP INM VBCMP OUT

* preamp tail, two copies of the VBCMP unit
Xtail1 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2 tail VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage, 40 um2 lvt inputs in weak inversion for headroom down to 0 V
* The drain and overlap charge of the wide pair on pre_a and pre_b sets the noise bandwidth of the
* first stage, so a narrower pair raises the input-referred noise.
Xinp pre_a INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xinm pre_b INM tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* lvt loads hold pre_a and pre_b near 0.5 V, so the pair stays saturated with its gates at 0.25 V
Xload_a pre_a pre_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_b pre_b pre_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled loads at 0.6 of the diodes, gain boost without latching
Xboost_a pre_a pre_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xboost_b pre_b pre_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* hysteresis current
* The hysteresis is set here, not in the latch, because a current ratio against the tail holds
* over corners where a latch width ratio does not. About 23 nA into the side that OUT already
* favours gives 1.3 to 1.9 mV, proportional to absolute temperature through the pair's gm.
Xhyst1 hyst1 VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xhyst2 hyst2 VBCMP hyst1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xhyst3 hyst VBCMP hyst2 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xhold_a pre_a OUT hyst VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_b pre_b outb hyst VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kickback neutralisation
* The gate overlap of each hold switch kicks its pre node against the new decision when OUT moves,
* which stalled the edge at ff. A shorted copy on the opposite node carries twice that overlap, so the
* net kick now helps the edge. Keep the copies exactly the size of the hold switches.
Xneut_a pre_b OUT pre_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xneut_b pre_a outb pre_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, short devices to keep the poles near 100 MHz
* mid loads at l=0.5 so the diodes stay out of triode at ff, 125 C
Xgain_a mid_a pre_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgain_b mid_b pre_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_a mid_a mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_b mid_b mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmidboost_a mid_a mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmidboost_b mid_b mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* third stage
* steer at 0.7 of the mid diodes keeps the high state under 10 uA at tt
Xsteer_a latch_a mid_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_b latch_b mid_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross devices at 0.7 of the diodes, a gain stage that never latches on its own
Xdiode_a latch_a latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdiode_b latch_b latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xcross_a latch_a latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcross_b latch_b latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* differential to single ended
* Both sense devices conduct near the trip, and the mirror branch carries most of its current while
* OUT is high. They run at half the W/L of the latch diodes to hold that current down.
Xsense_a drive latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsense_b mirror latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull drive mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer, sized for one kit gate and its wiring
Xinvp outb drive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn outb drive VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutp OUT outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoutn OUT outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xwires VSS INP INM tail pre_a pre_b hyst mid_a mid_b latch_a latch_b mirror drive outb OUT comparator_wires
.ends comparator
