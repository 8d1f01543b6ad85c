* one 1 nA source unit, two strings of four minimum-width lvt devices
* 67 um2 a unit, four times the stack of two first used, where one sample in 30 of the trim search had a
* sign-carry step 1.4 units wide; the kit bins lvt devices at few widths, so area comes from strings
.subckt trim_dac_unit OUT VBP SOURCE VDD
Xa1 OUT VBP a1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2 a1 VBP a2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa3 a2 VBP a3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa4 a3 VBP SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1 OUT VBP b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2 b1 VBP b2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3 b2 VBP b3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4 b3 VBP SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_dac_unit

* one column of the sign mirror, 8 nA
* The stack runs in strong inversion (w/l of 1/400), where its flicker reaches the current far less than
* in the weak inversion of a wide device of the same area. The kit has no nfet bin above l=20, so the
* length is twelve devices in series, and w=0.42 gives no operating point at ss, -40 C.
* The lvt cascode shares the mirror gate, so the stack drain sits at the same level in the diode and in
* every output column without a bias line, and each output column repeats the diode's junctions, which
* keeps the hot leakage in the mirror ratio.
.subckt trim_dac_mirror OUT G VSS
Xcascode OUT G drain VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstack1 drain G stack1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack2 stack1 G stack2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack3 stack2 G stack3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack4 stack3 G stack4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack5 stack4 G stack5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack6 stack5 G stack6 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack7 stack6 G stack7 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack8 stack7 G stack8 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack9 stack8 G stack9 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack10 stack9 G stack10 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack11 stack10 G stack11 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xstack12 stack11 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends trim_dac_mirror

.subckt trim_dac VDD VSS VBN VBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTA

* VBN is not used. The sink of the sign bit is mirrored from sixteen source units, so the step at the
* sign carry matches the sources at every corner.

* complements of the code
Xinv0 TRIM0 VSS VSS VDD VDD trim0_n sky130_fd_sc_hd__inv_1
Xinv1 TRIM1 VSS VSS VDD VDD trim1_n sky130_fd_sc_hd__inv_1
Xinv2 TRIM2 VSS VSS VDD VDD trim2_n sky130_fd_sc_hd__inv_1
Xinv3 TRIM3 VSS VSS VDD VDD trim3_n sky130_fd_sc_hd__inv_1
Xinv4 TRIM4 VSS VSS VDD VDD trim4_n sky130_fd_sc_hd__inv_1
Xinv5 TRIM5 VSS VSS VDD VDD trim5_n sky130_fd_sc_hd__inv_1

* shared degeneration of all 47 source units
* Every unit stays on, so the resistor carries 47 units whatever the code. Its drop sets the units
* near the current density of I0, and the step follows I0 over the corners.
Xdegeneration VDD source VSS sky130_fd_pr__res_high_po w=0.35 l=1958

* each bit steered to OUTA through a transmission gate, else dumped to VSS
* The gate puts equal n+ and p+ drain area on OUTA, so their junction leakage at 125 C largely
* cancels. Units are repeated rather than widened, because the kit's corner threshold shift depends
* on the device width.

* bit 0
Xbit0 bit0 VBP source VDD trim_dac_unit
Xon0_n OUTA TRIM0 bit0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon0_p OUTA trim0_n bit0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump0 VSS TRIM0 bit0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
Xbit1a bit1 VBP source VDD trim_dac_unit
Xbit1b bit1 VBP source VDD trim_dac_unit
Xon1_n OUTA TRIM1 bit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon1_p OUTA trim1_n bit1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump1 VSS TRIM1 bit1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
Xbit2a bit2 VBP source VDD trim_dac_unit
Xbit2b bit2 VBP source VDD trim_dac_unit
Xbit2c bit2 VBP source VDD trim_dac_unit
Xbit2d bit2 VBP source VDD trim_dac_unit
Xon2_n OUTA TRIM2 bit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon2_p OUTA trim2_n bit2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump2 VSS TRIM2 bit2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
Xbit3a bit3 VBP source VDD trim_dac_unit
Xbit3b bit3 VBP source VDD trim_dac_unit
Xbit3c bit3 VBP source VDD trim_dac_unit
Xbit3d bit3 VBP source VDD trim_dac_unit
Xbit3e bit3 VBP source VDD trim_dac_unit
Xbit3f bit3 VBP source VDD trim_dac_unit
Xbit3g bit3 VBP source VDD trim_dac_unit
Xbit3h bit3 VBP source VDD trim_dac_unit
Xon3_n OUTA TRIM3 bit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon3_p OUTA trim3_n bit3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump3 VSS TRIM3 bit3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
Xbit4a bit4 VBP source VDD trim_dac_unit
Xbit4b bit4 VBP source VDD trim_dac_unit
Xbit4c bit4 VBP source VDD trim_dac_unit
Xbit4d bit4 VBP source VDD trim_dac_unit
Xbit4e bit4 VBP source VDD trim_dac_unit
Xbit4f bit4 VBP source VDD trim_dac_unit
Xbit4g bit4 VBP source VDD trim_dac_unit
Xbit4h bit4 VBP source VDD trim_dac_unit
Xbit4i bit4 VBP source VDD trim_dac_unit
Xbit4j bit4 VBP source VDD trim_dac_unit
Xbit4k bit4 VBP source VDD trim_dac_unit
Xbit4l bit4 VBP source VDD trim_dac_unit
Xbit4m bit4 VBP source VDD trim_dac_unit
Xbit4n bit4 VBP source VDD trim_dac_unit
Xbit4o bit4 VBP source VDD trim_dac_unit
Xbit4p bit4 VBP source VDD trim_dac_unit
Xon4_n OUTA TRIM4 bit4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon4_p OUTA trim4_n bit4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump4 VSS TRIM4 bit4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign bit, sixteen units into a 1:2 mirror that sinks 32 units
* The sink reaches OUTA only at negative codes. Its diode side is two columns fed by sixteen units, so the
* noise of the units and of the diode is copied twice, not four times.
Xsigna sign_in VBP source VDD trim_dac_unit
Xsignb sign_in VBP source VDD trim_dac_unit
Xsignc sign_in VBP source VDD trim_dac_unit
Xsignd sign_in VBP source VDD trim_dac_unit
Xsigne sign_in VBP source VDD trim_dac_unit
Xsignf sign_in VBP source VDD trim_dac_unit
Xsigng sign_in VBP source VDD trim_dac_unit
Xsignh sign_in VBP source VDD trim_dac_unit
Xsigni sign_in VBP source VDD trim_dac_unit
Xsignj sign_in VBP source VDD trim_dac_unit
Xsignk sign_in VBP source VDD trim_dac_unit
Xsignl sign_in VBP source VDD trim_dac_unit
Xsignm sign_in VBP source VDD trim_dac_unit
Xsignn sign_in VBP source VDD trim_dac_unit
Xsigno sign_in VBP source VDD trim_dac_unit
Xsignp sign_in VBP source VDD trim_dac_unit
Xdiodea sign_in sign_in VSS trim_dac_mirror
Xdiodeb sign_in sign_in VSS trim_dac_mirror
Xsinka sign sign_in VSS trim_dac_mirror
Xsinkb sign sign_in VSS trim_dac_mirror
Xsinkc sign sign_in VSS trim_dac_mirror
Xsinkd sign sign_in VSS trim_dac_mirror
Xon5_n OUTA TRIM5 sign VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon5_p OUTA trim5_n sign VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump5 VDD trim5_n sign VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_dac
