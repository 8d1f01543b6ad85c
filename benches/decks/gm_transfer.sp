regfold integrator current against the input in one range, over the capacitor swing
.param vcm = {vdd/2 + vcm_offset}

Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g

Vcm cm 0 {vcm}
Vdiff diff 0 0
Bdiff_p inp_src cm v = v(diff)/2
Bdiff_n inn_src cm v = -v(diff)/2
Rsource_p inp_src inp 10k
Rsource_n inn_src inn 10k

* range select through the same kit inverters as the top
Vwide wide_src 0 {wide_level}
Rwide wide_src wide_in 1k
Xwide_a wide_in 0 0 vdd vdd wide_n sky130_fd_sc_hd__inv_1
Xwide_b wide_n 0 0 vdd vdd wide_i sky130_fd_sc_hd__inv_1

Xbias vdd 0 ibias_pin wide_i vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide_i vbn vbp outa outb gm_stage
Xinject_a vdd 0 outa x vref vbota bdi
Xinject_b vdd 0 outb 0 vref vbota bdi
Xwires 0 outa outb x vref vbota vbcmp vbn vbp regfold_wires

* trim dac at code 0 through the kit inverters of the top
Vtrim trim_src 0 0
Rtrim trim_src trim_in 1k
Xtrim_a trim_in 0 0 vdd vdd trim_n sky130_fd_sc_hd__inv_1
Xtrim_b trim_n 0 0 vdd vdd trim_i sky130_fd_sc_hd__inv_1
Xtrim vdd 0 vbn vbp trim_i trim_i trim_i trim_i trim_i trim_i outa trim_dac

* the capacitor node, held at the middles of three equal parts of its swing
Vx x 0 0.25

.control
set num_threads=1
save i(vx) v(x)
dc vdiff {low} {high} {step} vx 0.083333 0.416667 0.166667
wrdata {table} v(x) i(vx)
.endc
.end
