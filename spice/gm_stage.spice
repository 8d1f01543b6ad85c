.subckt gm_stage VDD VSS INP INN WIDE VBN VBP OUTA OUTB

* range control
Xinv WIDE VSS VSS VDD VDD WIDEB sky130_fd_sc_hd__inv_1

* nmos pair, four units a side
* 300 um2 for offset, in a deep n-well whose p-well is on VWN
* long units keep vds above 6 ut at ff
XNA1 OUTA INN SNA VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA2 OUTA INN sna3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA3 OUTA INN sna3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNA4 OUTA INN sna3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB1 OUTB INP SNB VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB2 OUTB INP snb3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB3 OUTB INP snb3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XNB4 OUTB INP snb3 VWN sky130_fd_pr__nfet_01v8_lvt w=12.5 l=6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16

* pmos pair, four units a side
* 300 um2 for offset and flicker, width kept at 100 um for the load on OUTA
* the well is on VW, not on the sources, so the body effect gives the pair drain room at ff hot
XPA1 OUTA INN SPA VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA2 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA3 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPA4 OUTA INN spa3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB1 OUTB INP SPB VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB2 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB3 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XPB4 OUTB INP spb3 VW sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16

* nmos well bias, one offset unit into a wide standard-threshold diode over 2.6 Mohm
* VWN is 0.67 V at ss, -40 C, about 0.3 V above the pair sources with the common mode low, which
* lowers the threshold and gives the n tails their room. The diode runs in deep weak inversion, so VWN
* falls to 0.39 V at ff, 125 C. The well is then reverse biased even at 1.62 V with the common mode
* low, and the sources sit lower, which keeps the pair its drain room against VREF.
XWN1 VWN VBP wnu VDD sky130_fd_pr__pfet_01v8_lvt w=10.06 l=8 ad=2.917 as=2.917 pd=20.7 ps=20.7
XWN2 wnu VBP wn VDD sky130_fd_pr__pfet_01v8_lvt w=10.06 l=8 ad=2.917 as=2.917 pd=20.7 ps=20.7
XRWN VDD wn VSS sky130_fd_pr__res_high_po w=0.35 l=1006
XWND VWN VWN wnr VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRWND wnr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2600

* pmos well bias, 100 nA
* VW sits about 0.4 V below the pair sources at ss, -40 C with the common mode high, which lowers the
* threshold and leaves the p tail its room. The junction passes a few pA that cold, and at every hot
* corner the well is reverse biased.
* a weak diode puts VW one lvt threshold and more under vdd, and the sink is half a tail unit
XWD VW VW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWS1 VW VBN w1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWS2 w1 VBN wr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRWS wr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1700

* range switches on the sources of three units
* The wide range keeps one unit of each pair with the always-on tail column. Its gm then follows the
* tail, and the range ratio does not depend on the drain room.
* minimum length, about 0.3 kohm against 80 kohm of 1/gm in the three units
XSWNA sna3 WIDEB SNA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSWNB snb3 WIDEB SNB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSWPA spa3 WIDE SPA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWPB spb3 WIDE SPB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos degeneration, one unit narrow, four wide
* shorter than the p units, because the fixed p-well multiplies it by the body factor
XRNU1 SNA nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRNU2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRNU3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=334
XRNU4 nr3 SNB VSS sky130_fd_pr__res_high_po w=0.35 l=334
* about 230 ohm at ss, under 0.1 % of a unit
XSN2 nr1 WIDEB nr2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN3 nr2 WIDEB nr3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN4 nr3 WIDEB SNB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos degeneration, one unit narrow, four wide
XRPU1 SPA pr1 VSS sky130_fd_pr__res_high_po w=0.35 l=312
XRPU2 pr1 pr2 VSS sky130_fd_pr__res_high_po w=0.35 l=312
XRPU3 pr2 pr3 VSS sky130_fd_pr__res_high_po w=0.35 l=312
XRPU4 pr3 SPB VSS sky130_fd_pr__res_high_po w=0.35 l=312
* transmission gates, because body effect lifts the pmos threshold to 3 kohm at ff
XSP2 pr1 WIDE pr2 VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSP3 pr2 WIDE pr3 VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSP4 pr3 WIDE SPB VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XSQ2 pr1 WIDEB pr2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSQ3 pr2 WIDEB pr3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSQ4 pr3 WIDEB SPB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gates of the switched nmos columns
* the wide pass device keeps its thermal noise on the column gates low
XGNP VBN WIDEB VBNX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGNQ VBN WIDE VBNX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNOFF VBNX WIDE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 1 uA each, 170 mV of degeneration on the n side and 64 mV on the p side
* The always-on column carries 0.3 of the tail and the switched column 0.7. The wide-range unit then
* runs 20% denser than in the narrow range, so it stays linear over +-64 mV. The range ratio moves
* from 4 to 3.87, and its drift over the corners stays under 1%.
* n column devices 12 x 32 um2 and 28 x 32 um2, 1280 um2 for flicker

* nmos tail a
XTNA1 SNA VBN na1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNA2 na1 VBN nar VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNA nar VSS VSS sky130_fd_pr__res_high_po w=0.35 l=566.7
XTNA5 SNA VBNX na5 VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58
XTNA6 na5 VBNX nas VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRNAS nas VSS VSS sky130_fd_pr__res_high_po w=0.35 l=242.9

* nmos tail b
XTNB1 SNB VBN nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTNB2 nb1 VBN nbr VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNB nbr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=566.7
XTNB5 SNB VBNX nb5 VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58
XTNB6 nb5 VBNX nbs VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRNBS nbs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=242.9

* pmos tail a
* two-high stacks of l = 8 um, wide enough that the knee stays under the 0.27 V the tail has at ss
* the switched column is cut at its supply end, because an lvt gate pulled to vdd still leaks 10 nA at ff
XTPA1 SPA VBP pau1 VDD sky130_fd_pr__pfet_01v8_lvt w=47.44 l=8 ad=13.76 as=13.76 pd=95.46 ps=95.46
XTPA2 pau1 VBP pa1 VDD sky130_fd_pr__pfet_01v8_lvt w=47.44 l=8 ad=13.76 as=13.76 pd=95.46 ps=95.46
XRPA VDD pa1 VSS sky130_fd_pr__res_high_po w=0.35 l=213.3
XTPA3 SPA VBP pau3 VDD sky130_fd_pr__pfet_01v8_lvt w=110.7 l=8 ad=32.1 as=32.1 pd=221.98 ps=221.98
XTPA4 pau3 VBP pa2 VDD sky130_fd_pr__pfet_01v8_lvt w=110.7 l=8 ad=32.1 as=32.1 pd=221.98 ps=221.98
XRPAS pas pa2 VSS sky130_fd_pr__res_high_po w=0.35 l=91.43
* under 0.2 % of the column resistor
XCPA pas WIDE VDD VDD sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 ad=18.13 as=18.13 pd=125.58 ps=125.58

* pmos tail b
XTPB1 SPB VBP pbu1 VDD sky130_fd_pr__pfet_01v8_lvt w=47.44 l=8 ad=13.76 as=13.76 pd=95.46 ps=95.46
XTPB2 pbu1 VBP pb1 VDD sky130_fd_pr__pfet_01v8_lvt w=47.44 l=8 ad=13.76 as=13.76 pd=95.46 ps=95.46
XRPB VDD pb1 VSS sky130_fd_pr__res_high_po w=0.35 l=213.3
XTPB3 SPB VBP pbu3 VDD sky130_fd_pr__pfet_01v8_lvt w=110.7 l=8 ad=32.1 as=32.1 pd=221.98 ps=221.98
XTPB4 pbu3 VBP pb2 VDD sky130_fd_pr__pfet_01v8_lvt w=110.7 l=8 ad=32.1 as=32.1 pd=221.98 ps=221.98
XRPBS pbs pb2 VSS sky130_fd_pr__res_high_po w=0.35 l=91.43
XCPB pbs WIDE VDD VDD sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 ad=18.13 as=18.13 pd=125.58 ps=125.58

* offset current, one unit into OUTA and two into OUTB
* 0.32 of a tail unit gives 65 nA, and the p tails running 7 nA over the n tails bring X to 72 nA
* OUTB is dumped, so its second unit only keeps the B injection conducting at the top of the range
XI0A1 OUTA VBP iau1 VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XI0A2 iau1 VBP ia VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XRI0A VDD ia VSS sky130_fd_pr__res_high_po w=0.35 l=990
XI0B1 OUTB VBP ibu1 VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XI0B2 ibu1 VBP ib VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XRI0B VDD ib VSS sky130_fd_pr__res_high_po w=0.35 l=990
XI0C1 OUTB VBP icu1 VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XI0C2 icu1 VBP ic VDD sky130_fd_pr__pfet_01v8_lvt w=10.23 l=8 ad=2.967 as=2.967 pd=21.04 ps=21.04
XRI0C VDD ic VSS sky130_fd_pr__res_high_po w=0.35 l=990

Xwires VSS INP INN OUTA OUTB SNA SNB SPA SPB sna3 snb3 spa3 spb3 VW VWN VBN VBP VBNX WIDEB gm_stage_wires
.ends gm_stage
