* about 0.05 fF/um of metal1 and metal2 plus 0.2 fF a via stack
.subckt bias_wires VSS VBN VBP VBOTA VBCMP VREF

* tail references run about 200 um to the gm stage
Cvbn VBN VSS 11f
Cvbp VBP VSS 11f

* ota, comparator and level references leave the cell over about 300 um
Cvbota VBOTA VSS 16f
Cvbcmp VBCMP VSS 16f
Cvref VREF VSS 16f
.ends bias_wires
