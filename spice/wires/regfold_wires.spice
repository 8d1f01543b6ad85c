* top-level routing between blocks, estimated from a floorplan with the core beside the gm stage
.subckt regfold_wires VSS OUTA OUTB X VREF VBOTA VBCMP VBN VBP
* 60 um of metal2 each, about 0.1 fF/um with fringe
Couta OUTA VSS 6f
Coutb OUTB VSS 6f
* the trim dac sits beside the gm stage, 40 um of metal2 to OUTA
Couta_trim OUTA VSS 4f
* kept short because X carries its charge into the empty capacitor
Cx X VSS 3f
* 150 to 200 um of reference routing
Cvref VREF VSS 15f
Cvbota VBOTA VSS 15f
Cvbcmp VBCMP VSS 20f
Cvbn VBN VSS 10f
Cvbp VBP VSS 10f
* VBP on to the trim dac, about 100 um
Cvbp_trim VBP VSS 5f
.ends regfold_wires
