regfold integrator current at given trim codes, and at both ends of the narrow range at one of them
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

* narrow range, through the kit inverters of the top
Vwide wide_src 0 0
Rwide wide_src wide_in 1k
Xwide_a wide_in 0 0 vdd vdd wide_n sky130_fd_sc_hd__inv_1
Xwide_b wide_n 0 0 vdd vdd wide_i sky130_fd_sc_hd__inv_1

* trim code from the logic, through the kit inverters of the top
.subckt trim_input vdd source bit
Rsource source bit_in 1k
Xa bit_in 0 0 vdd vdd bit_n sky130_fd_sc_hd__inv_1
Xb bit_n 0 0 vdd vdd bit sky130_fd_sc_hd__inv_1
.ends trim_input
Vtrim5 trim5_src 0 0
Vtrim4 trim4_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0
Xtrim5 vdd trim5_src trim5 trim_input
Xtrim4 vdd trim4_src trim4 trim_input
Xtrim3 vdd trim3_src trim3 trim_input
Xtrim2 vdd trim2_src trim2 trim_input
Xtrim1 vdd trim1_src trim1 trim_input
Xtrim0 vdd trim0_src trim0 trim_input

Xbias vdd 0 ibias_pin wide_i vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide_i vbn vbp outa outb gm_stage
Xdac vdd 0 vbn vbp trim5 trim4 trim3 trim2 trim1 trim0 outa trim_dac
Xinject_a vdd 0 outa x vref vbota bdi
Xinject_b vdd 0 outb 0 vref vbota bdi
Xwires 0 outa outb x vref vbota vbcmp vbn vbp regfold_wires

* the capacitor node at the middle of its swing
Vx x 0 0.25

.control
set num_threads=1
save i(vx)

* two's complement on TRIM[5:0], each code named by its unsigned value
* each analysis starts a new plot, so the values are kept in shell variables
set supply = {supply}

* both ends of the range at the end code
let bits = {end_index}
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  let level = (floor(bits / weight) - 2 * floor(bits / (2 * weight))) * $supply
  alter vtrim$bit dc = $&level
end
dc vdiff -16m 16m 16m
let injected = i(vx)
let current_low_na = injected[0] * 1e9
let current_zero_na = injected[1] * 1e9
let current_high_na = injected[2] * 1e9
echo "current_low_na = $&current_low_na"
echo "current_zero_na = $&current_zero_na"
echo "current_high_na = $&current_high_na"

* the given codes at 0 V
foreach index {indices}
  let bits = $index
  foreach bit 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = (floor(bits / weight) - 2 * floor(bits / (2 * weight))) * $supply
    alter vtrim$bit dc = $&level
  end
  op
  let code_na = i(vx) * 1e9
  echo "trim_point $index $&code_na"
end
.endc
.end
