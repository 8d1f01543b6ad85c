* about 0.05 fF/um of metal2 to metal4 plus 0.2 fF a via stack
.subckt integrator_wires VSS X SENSE plate1 plate2 integrate1 integrate2 sense1 sense2 reset1 reset2 dump

* top plates join four units of the 2 x 4 array over about 150 um each
Cplate1 plate1 VSS 8f
Cplate2 plate2 VSS 8f

* X runs 30 um from the block edge to three switches
Cx X VSS 1.6f

* sense runs 40 um to the comparator end of the array
Csense SENSE VSS 2.2f

* switch gates pass beside the nodes they switch
Cint1 integrate1 plate1 0.1f
Cint2 integrate2 plate2 0.1f
Csense1 sense1 plate1 0.1f
Csense2 sense2 plate2 0.1f
Creset1 reset1 plate1 0.1f
Creset2 reset2 plate2 0.1f
Cdump dump X 0.1f
.ends integrator_wires
