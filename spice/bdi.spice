.subckt bdi VDD VSS IN OUT VREF VBOTA

* ota tail, one VBOTA unit
Xtail tail VBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota pair and mirror, long devices for gain and matching
* The pair well is on VDD. Its body effect lifts the tail when hot, which keeps the pair saturated
* while the injection gate rises towards VREF at the lowest currents.
Xsense ota IN tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref mirror VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload ota mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, dominant pole at the ota output, 1 pF keeps 80 degrees at 8 nA
Xcomp ota VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* short poly link to the injection gate, where the testbench breaks the loop
Xlink ota gate VSS sky130_fd_pr__res_high_po w=0.35 l=2

* injection device, own well at its source, small drain for a light X node
Xinject OUT gate IN IN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xwires VSS IN OUT ota gate mirror tail bdi_wires
.ends bdi
