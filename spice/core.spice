.subckt core VDD VSS X VRAMP VBCMP INTEGRATE CLEAR COMP FOLDS2 FOLDS1 FOLDS0

* plates and integrate gates are core nets, so that benches probe them by the same name on the
* schematic and on the extracted layout
Xintegrator VDD VSS X sense COMP INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 plate1 plate2 integrate1 integrate2 integrator
Xcomparator VDD VSS sense VRAMP VBCMP COMP comparator
.ends core
