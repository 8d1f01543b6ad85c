.subckt bias VDD VSS IBIAS WIDE VBN VBP VBOTA VBCMP VREF

* nmos reference, fed by the bench current
* five tail units at 0.2 uA each, 1280 um2 for flicker
XRN1 IBIAS IBIAS rn1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN2 rn1 IBIAS rn2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN3 rn2 IBIAS rn3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN4 rn3 IBIAS rnr VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRRN rnr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
* the input pin and the tail gates are one net joined by a short poly link
XRLINK IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=10

* pmos reference
* sink and diode sized like one tail, 1024 um2 and 2024 um2 for flicker
XSP1 VBP VBN sp1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP2 sp1 VBN sp2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP3 sp2 VBN sp3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP4 sp3 VBN spr VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSP spr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRP1 VBP VBP rpu1 VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=11.5 ad=25.52 as=25.52 pd=176.58 ps=176.58
XRP2 rpu1 VBP rp VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=11.5 ad=25.52 as=25.52 pd=176.58 ps=176.58
XRRP VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=100

* comparator reference, 1 uA
XCMP VBCMP VBCMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five units in a shorter device, accuracy of a few percent is enough
XSCMP VBCMP VBN scmp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSCMP scmp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* ota reference, 100 nA
XOTA VBOTA VBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOTA1 VBOTA VBN sota1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOTA2 sota1 VBN sotar VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSOTA sotar VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* output level
* a long diode near its zero temperature coefficient in series with poly, so the slow cold corner
* sits about 30 mV high and the fast hot one about 30 mV low, which leaves both pairs 4 ut at ff
XVS1 VREF VBP vsu1 VDD sky130_fd_pr__pfet_01v8_lvt w=16.5 l=11.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
XVS2 vsu1 VBP vs VDD sky130_fd_pr__pfet_01v8_lvt w=16.5 l=11.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
XRVS VDD vs VSS sky130_fd_pr__res_high_po w=0.35 l=533
XVD1 VREF VREF vd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD2 vd1 VREF vd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD3 vd2 VREF vd3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVD4 vd3 VREF vd4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRVD vd4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=267

Xwires VSS VBN VBP VBOTA VBCMP VREF bias_wires
.ends bias
