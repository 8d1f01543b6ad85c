* wiring of the comparator as drawn in the core, from the core's extraction (total capacitance of
* each net), for benches that simulate the comparator alone; the core itself is simulated extracted
.subckt comparator_wires VSS INP INM tail pre_a pre_b hyst tail2 amp_a amp_b mid_a mid_b latch_a latch_b mirror drive outb OUT

* inputs, with the sense net's run along the switches
Cinp INP VSS 13.8f
Cinm INM VSS 10.2f

* first stage
Ctail tail VSS 19.7f
Cpre_a pre_a VSS 14.8f
Cpre_b pre_b VSS 14.4f
Chyst hyst VSS 5.8f

* later stages
Ctail2 tail2 VSS 9.7f
Camp_a amp_a VSS 3.8f
Camp_b amp_b VSS 3.8f
Cmid_a mid_a VSS 3.1f
Cmid_b mid_b VSS 3.2f
Clatch_a latch_a VSS 4.8f
Clatch_b latch_b VSS 3.7f
Cmirror mirror VSS 2.8f
Cdrive drive VSS 1.8f

* output and its complement, which runs back to the hysteresis switches
Coutb outb VSS 2.8f
Cout OUT VSS 10.5f
.ends comparator_wires
