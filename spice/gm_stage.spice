.subckt gm_stage VDD VSS INP INN WIDE VBN VBP OUTA OUTB

* range control
Xinv WIDE VSS VSS VDD VDD WIDEB sky130_fd_sc_hd__inv_1

* nmos pair, four units a side
* 300 um2 for offset, in a deep n-well with bulk tied to source
* long units keep vds above 6 ut at ff
XNA1 OUTA INN SNA SNA sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA2 OUTA INN sna3 sna3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA3 OUTA INN sna3 sna3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA4 OUTA INN sna3 sna3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB1 OUTB INP SNB SNB sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB2 OUTB INP snb3 snb3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB3 OUTB INP snb3 snb3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB4 OUTB INP snb3 snb3 sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16

* pmos pair, four units a side
* 150 um2 for offset, width kept at 100 um for the load on OUTA
* the well is on VW, not on the sources, so the body effect gives the pair drain room at ff hot
XPA1 OUTA INN SPA VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA2 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA3 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA4 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB1 OUTB INP SPB VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB2 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB3 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB4 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16

* pmos well bias, 100 nA
* VW sits about 0.27 V below the pair sources at ss, -40 C, which lowers the threshold and leaves the
* p tail its room. The junction passes no measurable current that cold, and at every hot corner the
* well is reverse biased.
* a short diode puts VW one lvt threshold under vdd, and the sink is half a tail unit
XWD VW VW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XWS1 VW VBN w1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWS2 w1 VBN w2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWS3 w2 VBN w3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWS4 w3 VBN wr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRWS wr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* range switches on the sources of three units
* The wide range keeps one unit of each pair at the narrow current density. Its gm then scales
* exactly with the tail, and the range ratio no longer depends on the inversion level or the drain room.
* minimum length, about 0.3 kohm against 80 kohm of 1/gm in the three units
XSWNA sna3 WIDEB SNA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSWNB snb3 WIDEB SNB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSWPA spa3 WIDE SPA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWPB spb3 WIDE SPB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos degeneration, one unit narrow, four wide
XRNU1 SNA nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=358
XRNU2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=358
XRNU3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=358
XRNU4 nr3 SNB VSS sky130_fd_pr__res_high_po w=0.35 l=358
* about 230 ohm at ss, under 0.1 % of a unit
XSN2 nr1 WIDEB nr2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN3 nr2 WIDEB nr3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN4 nr3 WIDEB SNB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos degeneration, one unit narrow, four wide
XRPU1 SPA pr1 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRPU2 pr1 pr2 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRPU3 pr2 pr3 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRPU4 pr3 SPB VSS sky130_fd_pr__res_high_po w=0.35 l=334
* transmission gates, because body effect lifts the pmos threshold to 3 kohm at ff
XSP2 pr1 WIDE pr2 VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSP3 pr2 WIDE pr3 VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSP4 pr3 WIDE SPB VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSQ2 pr1 WIDEB pr2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSQ3 pr2 WIDEB pr3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSQ4 pr3 WIDEB SPB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gates of the switched nmos columns
XGNP VBN WIDEB VBNX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNQ VBN WIDE VBNX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNOFF VBNX WIDE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos tail a
* the tail is one column always on and a column of three units that the wide range switches off
* 4 x 64 um2 and 12 x 64 um2, 1024 um2 for flicker
XTNA1 SNA VBN na1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNA2 na1 VBN na2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNA3 na2 VBN na3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNA4 na3 VBN nar VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNA nar VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XTNA5 SNA VBNX na5 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNA6 na5 VBNX na6 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNA7 na6 VBNX na7 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNA8 na7 VBNX nas VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNAS nas VSS VSS sky130_fd_pr__res_high_po w=0.35 l=333

* nmos tail b
XTNB1 SNB VBN nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB2 nb1 VBN nb2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB3 nb2 VBN nb3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB4 nb3 VBN nbr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB nbr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XTNB5 SNB VBNX nb5 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNB6 nb5 VBNX nb6 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNB7 nb6 VBNX nb7 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNB8 nb7 VBNX nbs VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNBS nbs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=333

* pmos tail a
* two-high stacks for output resistance, about 80 mV of degeneration within the 0.26 V the tail has at ss
* 506 um2 and 1518 um2, 2024 um2 for flicker
* the switched column is cut at its supply end, because an lvt gate pulled to vdd still leaks 10 nA at ff
XTPA1 SPA VBP pau1 VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=11.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
XTPA2 pau1 VBP pa1 VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=11.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRPA VDD pa1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XTPA3 SPA VBP pau3 VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=11.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
XTPA4 pau3 VBP pa2 VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=11.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
XRPAS pas pa2 VSS sky130_fd_pr__res_high_po w=0.35 l=133
* under 0.2 % of the column resistor
XCPA pas WIDE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pmos tail b
XTPB1 SPB VBP pbu1 VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=11.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
XTPB2 pbu1 VBP pb1 VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=11.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRPB VDD pb1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XTPB3 SPB VBP pbu3 VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=11.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
XTPB4 pbu3 VBP pb2 VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=11.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
XRPBS pbs pb2 VSS sky130_fd_pr__res_high_po w=0.35 l=133
XCPB pbs WIDE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* offset current into both outputs
* 0.318 of a tail unit gives 64 nA, and the n tails running 6 nA under their reference bring X to 72 nA
XI0A1 OUTA VBP iau1 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=11.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XI0A2 iau1 VBP ia VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=11.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRI0A VDD ia VSS sky130_fd_pr__res_high_po w=0.35 l=1258
XI0B1 OUTB VBP ibu1 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=11.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XI0B2 ibu1 VBP ib VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=11.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRI0B VDD ib VSS sky130_fd_pr__res_high_po w=0.35 l=1258

Xwires VSS INP INN OUTA OUTB SNA SNB SPA SPB sna3 snb3 spa3 spb3 VW VBN VBP VBNX WIDEB gm_stage_wires
.ends gm_stage
