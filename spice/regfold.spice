.subckt regfold VDD VSS INP INN IBIAS VRAMP WIDE INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 COMP
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* digital inputs
Xwide_a WIDE VSS VSS VDD VDD wide_n sky130_fd_sc_hd__inv_1
Xwide_b wide_n VSS VSS VDD VDD wide_i sky130_fd_sc_hd__inv_1
Xintegrate_a INTEGRATE VSS VSS VDD VDD integrate_n sky130_fd_sc_hd__inv_1
Xintegrate_b integrate_n VSS VSS VDD VDD integrate_i sky130_fd_sc_hd__inv_2
Xclear_a CLEAR VSS VSS VDD VDD clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n VSS VSS VDD VDD clear_i sky130_fd_sc_hd__inv_2
Xtrim5_a TRIM5 VSS VSS VDD VDD trim5_n sky130_fd_sc_hd__inv_1
Xtrim5_b trim5_n VSS VSS VDD VDD trim5_i sky130_fd_sc_hd__inv_1
Xtrim4_a TRIM4 VSS VSS VDD VDD trim4_n sky130_fd_sc_hd__inv_1
Xtrim4_b trim4_n VSS VSS VDD VDD trim4_i sky130_fd_sc_hd__inv_1
Xtrim3_a TRIM3 VSS VSS VDD VDD trim3_n sky130_fd_sc_hd__inv_1
Xtrim3_b trim3_n VSS VSS VDD VDD trim3_i sky130_fd_sc_hd__inv_1
Xtrim2_a TRIM2 VSS VSS VDD VDD trim2_n sky130_fd_sc_hd__inv_1
Xtrim2_b trim2_n VSS VSS VDD VDD trim2_i sky130_fd_sc_hd__inv_1
Xtrim1_a TRIM1 VSS VSS VDD VDD trim1_n sky130_fd_sc_hd__inv_1
Xtrim1_b trim1_n VSS VSS VDD VDD trim1_i sky130_fd_sc_hd__inv_1
Xtrim0_a TRIM0 VSS VSS VDD VDD trim0_n sky130_fd_sc_hd__inv_1
Xtrim0_b trim0_n VSS VSS VDD VDD trim0_i sky130_fd_sc_hd__inv_1

* references
Xbias VDD VSS IBIAS wide_i VBN VBP VBOTA VBCMP VREF bias

* transconductor, trim dac and injection
Xgm VDD VSS INP INN wide_i VBN VBP OUTA OUTB gm_stage
Xinject_a VDD VSS OUTA X VREF VBOTA bdi
Xinject_b VDD VSS OUTB VSS VREF VBOTA bdi
Xtrim VDD VSS VBN VBP trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i OUTA trim_dac

* integrator and comparator
Xcore VDD VSS X VRAMP VBCMP integrate_i clear_i COMP FOLDS2 FOLDS1 FOLDS0 core

Xwires VSS OUTA OUTB X VREF VBOTA VBCMP VBN VBP regfold_wires
.ends regfold
