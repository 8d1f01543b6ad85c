.subckt regfold VDD VSS INP INN IBIAS VRAMP WIDE INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 COMP

* digital inputs
Xwide_a WIDE VSS VSS VDD VDD wide_n sky130_fd_sc_hd__inv_1
Xwide_b wide_n VSS VSS VDD VDD wide_i sky130_fd_sc_hd__inv_1
Xintegrate_a INTEGRATE VSS VSS VDD VDD integrate_n sky130_fd_sc_hd__inv_1
Xintegrate_b integrate_n VSS VSS VDD VDD integrate_i sky130_fd_sc_hd__inv_2
Xclear_a CLEAR VSS VSS VDD VDD clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n VSS VSS VDD VDD clear_i sky130_fd_sc_hd__inv_2

* references
Xbias VDD VSS IBIAS wide_i VBN VBP VBOTA VBCMP VREF bias

* transconductor and injection
Xgm VDD VSS INP INN wide_i VBN VBP OUTA OUTB gm_stage
Xinject_a VDD VSS OUTA X VREF VBOTA bdi
Xinject_b VDD VSS OUTB VSS VREF VBOTA bdi

* integrator and comparator
Xcore VDD VSS X VRAMP VBCMP integrate_i clear_i COMP FOLDS2 FOLDS1 FOLDS0 core

Xwires VSS OUTA OUTB X VREF VBOTA VBCMP VBN VBP regfold_wires
.ends regfold
