* about 0.05 fF/um of metal1 and metal2 plus 0.2 fF a via stack
.subckt gm_stage_wires VSS INP INN OUTA OUTB SNA SNB SPA SPB sna3 snb3 spa3 spb3 VW VWN VBN VBP VBNX WIDEB

* inputs reach both pairs over about 150 um
Cinp INP VSS 8f
Cinn INN VSS 8f

* outputs join two pair drains and the offset source over about 200 um
Couta OUTA VSS 11f
Coutb OUTB VSS 11f

* pair sources run to their tails and the degeneration string, about 120 um
Csna SNA VSS 7f
Csnb SNB VSS 7f
Cspa SPA VSS 7f
Cspb SPB VSS 7f

* sources of the switched units reach their switches over about 60 um
Csna3 sna3 VSS 3f
Csnb3 snb3 VSS 3f
Cspa3 spa3 VSS 3f
Cspb3 spb3 VSS 3f

* well biases join the pair wells over about 100 um
Cvw VW VSS 5f
Cvwn VWN VSS 5f

* tail gates span four tail arrays, about 300 um
Cvbn VBN VSS 16f
Cvbp VBP VSS 16f
Cvbnx VBNX VSS 12f

* switch gates, about 150 um
Cwideb WIDEB VSS 8f
.ends gm_stage_wires
