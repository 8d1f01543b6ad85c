regfold fold and hold of the core, driven by the chain at one input
.include $ROOT/benches/step_probe.spice
.param clear_end = 5u
.param start = 6u
.param stop_integrate = {t_stop}
.param vcm = {vdd/2 + vcm_offset}
.param vdiff = {vin}

Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g

* sensor through its source impedance, range select through the top's kit inverters
Vcm cm 0 {vcm}
Vdiff_p inp_src cm {vdiff/2}
Vdiff_n inn_src cm {-vdiff/2}
Rsource_p inp_src inp 10k
Rsource_n inn_src inn 10k
Vwide wide_src 0 {wide_level}
Rwide wide_src wide_in 1k
Xwide_a wide_in 0 0 vdd vdd wide_n sky130_fd_sc_hd__inv_1
Xwide_b wide_n 0 0 vdd vdd wide_i sky130_fd_sc_hd__inv_1

* the chain as in the top, the injected current read in the meter
Xbias vdd 0 ibias_pin wide_i vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide_i vbn vbp outa outb gm_stage
Xinject_a vdd 0 outa inject_out vref vbota bdi
Xinject_b vdd 0 outb 0 vref vbota bdi
Vmeter inject_out x 0
Xwires 0 outa outb x vref vbota vbcmp vbn vbp regfold_wires

* trim dac at code 0 through the kit inverters of the top
Vtrim trim_src 0 0
Rtrim trim_src trim_in 1k
Xtrim_a trim_in 0 0 vdd vdd trim_n sky130_fd_sc_hd__inv_1
Xtrim_b trim_n 0 0 vdd vdd trim_i sky130_fd_sc_hd__inv_1
Xtrim vdd 0 vbn vbp trim_i trim_i trim_i trim_i trim_i trim_i outa trim_dac

* control inputs through the kit inverters of the top
Vintegrate integrate_src 0 pwl(0 0 {start} 0 {start + 2n} {vdd} {stop_integrate} {vdd} {stop_integrate + 2n} 0)
Vclear clear_src 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end + 2n} 0)
Rintegrate integrate_src integrate_in 1k
Rclear clear_src clear_in 1k
Xintegrate_a integrate_in 0 0 vdd vdd integrate_n sky130_fd_sc_hd__inv_1
Xintegrate_b integrate_n 0 0 vdd vdd integrate_i sky130_fd_sc_hd__inv_2
Xclear_a clear_in 0 0 vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n 0 0 vdd vdd clear_i sky130_fd_sc_hd__inv_2

Vramp ramp_src 0 0.5
Rramp ramp_src vramp 1k
Xcore vdd 0 x vramp vbcmp integrate_i clear_i comp folds2 folds1 folds0 core
Cload2 folds2 0 5f
Cload1 folds1 0 5f
Cload0 folds0 0 5f
Cloadc comp 0 5f
Xprobe xcore.sense vramp step_probe

* trapezoidal ringing flipped counter flops at some folds, gear does not
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xcore.plate1) v(xcore.plate2) v(folds0) v(folds1) i(vmeter)

tran 100n {t_end}
* sentinels, so that a failed measurement cannot pass an old value
let fold1 = -1
let fold2 = -1
let fold3 = -1
let low1 = -1
let high1 = -1
let low2 = -1
let high2 = -1
meas tran injected avg i(vmeter) from=6u to={t_stop}
* gray count 000, 001, 011, 010: each fold moves one bit
meas tran fold1 when v(folds0)={half} rise=1
meas tran fold2 when v(folds1)={half} rise=1
meas tran fold3 when v(folds0)={half} fall=1
meas tran low1 when v(xcore.plate1)=0.15 rise=1
meas tran high1 when v(xcore.plate1)=0.35 rise=1
meas tran low2 when v(xcore.plate2)=0.15 rise=1
meas tran high2 when v(xcore.plate2)=0.35 rise=1
if fold1 < 0 or fold2 < 0 or fold3 < 0 or low1 < 0 or high1 < 0 or low2 < 0 or high2 < 0
  echo "error: three folds and both capacitor ramps were not found"
  quit 1
end
* the peak comes as the switch opens, a few ns after the count
let peak_end = fold2 + 200n
meas tran vpeak max v(xcore.plate2) from=$&fold1 to=$&peak_end
let peak1_end = fold3 + 200n
meas tran vpeak1 max v(xcore.plate1) from=$&fold2 to=$&peak1_end
meas tran vend find v(xcore.plate2) at={t_stop}
meas tran vhold1 find v(xcore.plate2) at={t_hold1}
meas tran vhold2 find v(xcore.plate2) at={t_hold2}

let cap1_total_pf = injected * (high1 - low1) / 0.2 * 1e12
let cap_total_pf = injected * (high2 - low2) / 0.2 * 1e12
* C1 integrates from the second fold to the third: its charge at the peak less what it carried in
let cap1_fold_pf = injected * (fold3 - fold2) / vpeak1 * 1e12
let cap_carry_ff = (cap1_total_pf - cap1_fold_pf) * 1e3
* C2 holds the residue
let cap2_hold_pf = cap_total_pf - cap_carry_ff * 1e-3
let leak_pa = (vhold1 - vhold2) / 50u * cap2_hold_pf
let hold_step_mv = (vhold1 + leak_pa * 1e-12 * 10u / (cap2_hold_pf * 1e-12) - vend) * 1e3
echo "vpeak = $&vpeak"
let injected_na = injected * 1e9
echo "injected_na = $&injected_na"
echo "cap1_total_pf = $&cap1_total_pf"
echo "cap_total_pf = $&cap_total_pf"
echo "cap_carry_ff = $&cap_carry_ff"
echo "leak_pa = $&leak_pa"
echo "hold_step_mv = $&hold_step_mv"
.endc
.end
