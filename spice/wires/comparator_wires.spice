* metal1 and metal2 at about 0.05 fF/um, plus 0.2 fF for each via stack
.subckt comparator_wires VSS INP INM tail pre_a pre_b hyst tail2 amp_a amp_b mid_a mid_b latch_a latch_b mirror drive outb OUT

* inputs, 20 um to the pair
Cinp INP VSS 1.2f
Cinm INM VSS 1.2f

* first stage, the pair's drains run to the ends of the poly loads
Ctail tail VSS 0.8f
Cpre_a pre_a VSS 1f
Cpre_b pre_b VSS 1f
Chyst hyst VSS 0.4f

* internal nets, 5 to 10 um each
Ctail2 tail2 VSS 0.5f
Camp_a amp_a VSS 0.5f
Camp_b amp_b VSS 0.5f
Cmid_a mid_a VSS 0.5f
Cmid_b mid_b VSS 0.5f
Clatch_a latch_a VSS 0.5f
Clatch_b latch_b VSS 0.5f
Clatch latch_a latch_b 0.1f
Cmirror mirror VSS 0.4f
Cdrive drive VSS 0.4f

* output and its complement, which runs back to the hysteresis switches
Coutb outb VSS 0.8f
Cout OUT VSS 1.6f
.ends comparator_wires
