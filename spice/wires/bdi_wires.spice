* metal1 and metal2 at about 0.05 fF/um, plus 0.2 fF for each via stack
.subckt bdi_wires VSS IN OUT ota gate mirror tail

* input, 20 um from the gm stage outputs
Cin IN VSS 1.2f

* drain to the integrator kept to 10 um of metal2
Cout OUT VSS 0.7f

* ota nets of 10 um or less
Cota ota VSS 0.6f
Cgate gate VSS 0.4f
Cmirror mirror VSS 0.4f
Ctail tail VSS 0.4f
.ends bdi_wires
