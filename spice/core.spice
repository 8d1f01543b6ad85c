.subckt core VDD VSS X VRAMP VBCMP INTEGRATE CLEAR COMP FOLDS2 FOLDS1 FOLDS0

Xintegrator VDD VSS X sense COMP INTEGRATE CLEAR FOLDS2 FOLDS1 FOLDS0 integrator
Xcomparator VDD VSS sense VRAMP VBCMP COMP comparator
.ends core
