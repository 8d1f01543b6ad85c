regfold fold and hold of the core at the conversion current
.include $ROOT/benches/step_probe.spice
.param current = {current}
.param clear_end = 5u
.param start = 6u
.param stop_integrate = {t_stop}

Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g
Xbias vdd 0 ibias_pin 0 vbn vbp vbota vbcmp vref bias

* the gm stage output, a current with its own capacitance and a high shunt
Isource 0 source {current}
Csource source 0 90f
Rsource source 0 100g
Vmeter source inject_in 0
Xinject vdd 0 inject_in x vref vbota bdi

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
meas tran injected avg i(vmeter) from=6u to={t_stop}
* gray count 000, 001, 011, 010: each fold moves one bit
meas tran fold1 when v(folds0)={half} rise=1
meas tran fold2 when v(folds1)={half} rise=1
meas tran fold3 when v(folds0)={half} fall=1
meas tran low2 when v(xcore.plate2)=0.15 rise=1
meas tran high2 when v(xcore.plate2)=0.35 rise=1
* the peak comes as the switch opens, a few ns after the count
let peak_end = fold2 + 200n
meas tran vpeak max v(xcore.plate2) from=$&fold1 to=$&peak_end
meas tran vend find v(xcore.plate2) at={t_stop}
meas tran vhold1 find v(xcore.plate2) at={t_hold1}
meas tran vhold2 find v(xcore.plate2) at={t_hold2}

let cap_total_pf = injected * (high2 - low2) / 0.2 * 1e12
let cap_fold_pf = injected * (fold3 - fold2) / vpeak * 1e12
let cap_carry_ff = (cap_total_pf - cap_fold_pf) * 1e3
let leak_pa = (vhold1 - vhold2) / 50u * cap_fold_pf
let hold_step_mv = (vhold1 + leak_pa * 1e-12 * 10u / (cap_fold_pf * 1e-12) - vend) * 1e3
echo "vpeak = $&vpeak"
let injected_na = injected * 1e9
echo "injected_na = $&injected_na"
echo "cap_total_pf = $&cap_total_pf"
echo "cap_carry_ff = $&cap_carry_ff"
echo "leak_pa = $&leak_pa"
echo "hold_step_mv = $&hold_step_mv"
.endc
.end
