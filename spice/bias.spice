.subckt bias VDD VSS IBIAS WIDE VBN VBP VBOTA VBCMP VREF

* nmos reference, fed by the bench current
* five units of 0.2 uA, 1280 um2 for flicker, 170 mV of degeneration like the n tails
XRN1 IBIAS IBIAS rn1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRN2 rn1 IBIAS rnr VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRRN rnr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170
* the input pin and the tail gates are one net joined by a short poly link
XRLINK IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=10

* pmos reference, 5 uA
* Noise of the sink and of the diode moves both p tails and the offset sources together and reaches
* OUTA whole. Both run at five times a tail, which cuts their share of the input noise from 2.7 to
* 1.4 uVrms at ff. The resistors are ten long units in parallel so that their heads and their
* matching stay those of the tail resistors.
XSP1 VBP VBN sp1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=16 ad=58 as=58 pd=400.58 ps=400.58
XSP2 sp1 VBN spr VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=16 ad=58 as=58 pd=400.58 ps=400.58
XRSP0 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP1 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP2 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP3 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP4 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP5 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP6 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP7 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP8 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRSP9 spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340
XRP1 VBP VBP rpu1 VDD sky130_fd_pr__pfet_01v8_lvt w=790.6 l=8 ad=229.3 as=229.3 pd=1581.78 ps=1581.78
XRP2 rpu1 VBP rp VDD sky130_fd_pr__pfet_01v8_lvt w=790.6 l=8 ad=229.3 as=229.3 pd=1581.78 ps=1581.78
XRRP0 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP1 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP2 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP3 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP4 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP5 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP6 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP7 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP8 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128
XRRP9 VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=128

* comparator reference, 1 uA
XCMP VBCMP VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five units in a shorter device, accuracy of a few percent is enough
XSCMP VBCMP VBN scmp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRSCMP scmp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170

* ota reference, 100 nA
XOTA VBOTA VBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOTA1 VBOTA VBN sota1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOTA2 sota1 VBN sotar VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSOTA sotar VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1700

* output level, half the supply
* Two equal long nmos stacks, the upper one in a deep n-well with its p-well on VREF, so both see the
* same gate and body voltage at every corner. VREF then follows the supply: 0.81 V at 1.62 V leaves
* the ota tail of the injection cells its room, and 0.99 V at 1.98 V keeps the n pair out of triode
* with the common mode high. The stacks draw 66 nA at tt.
XVT1 VDD VDD vt1 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT2 vt1 VDD vt2 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT3 vt2 VDD vt3 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT4 vt3 VDD vt4 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT5 vt4 VDD vt5 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT6 vt5 VDD vt6 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT7 vt6 VDD vt7 VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVT8 vt7 VDD VREF VREF sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB1 VREF VREF vb1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB2 vb1 VREF vb2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB3 vb2 VREF vb3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB4 vb3 VREF vb4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB5 vb4 VREF vb5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB6 vb5 VREF vb6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB7 vb6 VREF vb7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVB8 vb7 VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xwires VSS VBN VBP VBOTA VBCMP VREF bias_wires
.ends bias
