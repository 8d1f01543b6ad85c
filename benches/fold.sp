regfold fold loss of the core behind bdi at 8 nA and 136 nA
.include $ROOT/benches/step_probe.spice
.param half = {vdd/2}
.csparam half = {half}
.param clear_end = 2u
.param high_end = 70u
* trapezoidal ringing flipped counter flops at some folds, gear does not
.options method=gear reltol=1e-4

Vsupply vdd 0 {vdd}

* bench references, the diode units of the bias interface
Ibota vbota 0 100n
Xbota vbota vbota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icmp vbcmp 0 1u
Xcmp vbcmp vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vref vref_src 0 {vdd/2}
Rref vref_src vref 10k
Vramp ramp_src 0 0.5
Rramp_low ramp_src vramp_low 1k
Rramp_high ramp_src vramp_high 1k
Rramp_trip ramp_src vramp_trip 1k

* gm stage outputs, kit pfet mirrors with the 90 fF of OUTA, current read in the meters
Iset_low set_low 0 8n
Xset_low set_low set_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_low drain_low set_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_low drain_low in_low 0
Cin_low in_low 0 90f
Iset_high set_high 0 136n
Xset_high set_high set_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_high drain_high set_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_high drain_high in_high 0
Cin_high in_high 0 90f

* control inputs through the kit inverters of the top
* the 136 nA channel stops integrating once its folds are measured, to keep the long run cheap
Vclear clear_src 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end + 2n} 0)
Rclear clear_src clear_in 1k
Xclear_a clear_in 0 0 vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2
Vintegrate_low integrate_low_src 0 {vdd}
Rintegrate_low integrate_low_src integrate_low_in 1k
Xintegrate_low_a integrate_low_in 0 0 vdd vdd integrate_low_n sky130_fd_sc_hd__inv_1
Xintegrate_low_b integrate_low_n 0 0 vdd vdd integrate_low sky130_fd_sc_hd__inv_2
Vintegrate_high integrate_high_src 0 pwl(0 {vdd} {high_end} {vdd} {high_end + 2n} 0)
Rintegrate_high integrate_high_src integrate_high_in 1k
Xintegrate_high_a integrate_high_in 0 0 vdd vdd integrate_high_n sky130_fd_sc_hd__inv_1
Xintegrate_high_b integrate_high_n 0 0 vdd vdd integrate_high sky130_fd_sc_hd__inv_2

* channel at 8 nA
Xbdi_low vdd 0 in_low x_low vref vbota bdi
Xcore_low vdd 0 x_low vramp_low vbcmp integrate_low clear comp_low folds2_low folds1_low folds0_low core
Cfolds2_low folds2_low 0 5f
Cfolds1_low folds1_low 0 5f
Cfolds0_low folds0_low 0 5f
Ccomp_low comp_low 0 5f
Xprobe_low xcore_low.sense vramp_low step_probe

* channel at 136 nA
Xbdi_high vdd 0 in_high x_high vref vbota bdi
Xcore_high vdd 0 x_high vramp_high vbcmp integrate_high clear comp_high folds2_high folds1_high folds0_high core
Cfolds2_high folds2_high 0 5f
Cfolds1_high folds1_high 0 5f
Cfolds0_high folds0_high 0 5f
Ccomp_high comp_high 0 5f
Xprobe_high xcore_high.sense vramp_high step_probe

* static trip, comparators against the same threshold on ramps of 0.16 mV/us and 13 uV/us
Vtrip_fast trip_fast_src 0 pwl(0 0.496 {high_end} 0.5072)
Rtrip_fast trip_fast_src trip_fast 1k
Xtrip_fast vdd 0 trip_fast vramp_trip vbcmp trip_fast_out comparator
Xtrip_fast_wires 0 trip_fast vramp_trip xtrip_fast.tail xtrip_fast.pre_a xtrip_fast.pre_b xtrip_fast.hyst xtrip_fast.tail2 xtrip_fast.amp_a xtrip_fast.amp_b xtrip_fast.mid_a xtrip_fast.mid_b xtrip_fast.latch_a xtrip_fast.latch_b xtrip_fast.mirror xtrip_fast.drive xtrip_fast.outb trip_fast_out comparator_wires
Xtrip_fast_load trip_fast_out vdd 0 0 vdd vdd trip_fast_load sky130_fd_sc_hd__and2_1
Vtrip_slow trip_slow_src 0 pwl(0 0.497 620u 0.505)
Rtrip_slow trip_slow_src trip_slow 1k
Xtrip_slow vdd 0 trip_slow vramp_trip vbcmp trip_slow_out comparator
Xtrip_slow_wires 0 trip_slow vramp_trip xtrip_slow.tail xtrip_slow.pre_a xtrip_slow.pre_b xtrip_slow.hyst xtrip_slow.tail2 xtrip_slow.amp_a xtrip_slow.amp_b xtrip_slow.mid_a xtrip_slow.mid_b xtrip_slow.latch_a xtrip_slow.latch_b xtrip_slow.mirror xtrip_slow.drive xtrip_slow.outb trip_slow_out comparator_wires
Xtrip_slow_load trip_slow_out vdd 0 0 vdd vdd trip_slow_load sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(xcore_low.plate1) v(xcore_low.plate2)
save v(xcore_low.integrate1) v(xcore_low.integrate2)
save v(xcore_high.plate1) v(xcore_high.plate2)
save v(xcore_high.integrate1) v(xcore_high.integrate2)
save v(trip_fast) v(trip_fast_out) v(trip_slow) v(trip_slow_out) i(vmeter_low) i(vmeter_high)
save v(folds2_low) v(folds1_low) v(folds0_low) v(folds2_high) v(folds1_high) v(folds0_high)

* sentinels, so that a failed measurement cannot pass an old value
let vtrip_fast = -1
let t_first_high = -1
let t_open_high = -1
let t_cross_high = -1
let t_close_high = -1

tran 100n 66u

meas tran vtrip_fast find v(trip_fast) when v(trip_fast_out)=$&half rise=1
meas tran t_first_high when v(xcore_high.integrate1)=$&half fall=1
meas tran t_open_high when v(xcore_high.integrate1)=$&half fall=2
meas tran t_close_high when v(xcore_high.integrate2)=$&half rise=2

* the reset edge kicks the plate back over the threshold, so the crossing is sought only just before the opening
let t_search = t_open_high - 1u
meas tran t_cross_high when v(xcore_high.plate1)=$&vtrip_fast rise=1 td=$&t_search
if vtrip_fast < 0 or t_first_high < 0 or t_open_high < 0 or t_cross_high < 0 or t_close_high < 0
  echo "error: the static trip or the third fold at 136 nA was not found"
  quit 1
end

* peak before the opening edge injects its charge, start voltage extrapolated back to the closing edge
let t_peak_a = t_open_high - 200n
let t_peak_b = t_open_high + 20n
let t_early = t_close_high + 20n
let t_late = t_close_high + 220n
let t_ramp_a = t_close_high + 2u
let t_ramp_b = t_close_high + 10u
meas tran vpeak_136n max v(xcore_high.plate1) from=$&t_peak_a to=$&t_peak_b
meas tran v_early find v(xcore_high.plate2) at=$&t_early
meas tran v_late find v(xcore_high.plate2) at=$&t_late
meas tran v_ramp_a find v(xcore_high.plate2) at=$&t_ramp_a
meas tran v_ramp_b find v(xcore_high.plate2) at=$&t_ramp_b
meas tran i_high avg i(vmeter_high) from=$&t_ramp_a to=$&t_ramp_b

let delay_136n_ns = (t_open_high - t_cross_high) * 1e9
let period_136n_us = (t_open_high - t_first_high) * 1e6 / 2
let vstart_mv = (v_early - (v_late - v_early) / 10) * 1e3
let cap_pf = i_high * (t_ramp_b - t_ramp_a) / (v_ramp_b - v_ramp_a) * 1e12
let i_high_na = i_high * 1e9

* echoed now because the next analysis starts a new plot
set peak_high = $&vpeak_136n
echo "vpeak_136n = $&vpeak_136n"
echo "delay_136n_ns = $&delay_136n_ns"
echo "period_136n_us = $&period_136n_us"
echo "vstart_mv = $&vstart_mv"
echo "cap_pf = $&cap_pf"
echo "i_high_na = $&i_high_na"
wrdata fold_gray_high.txt v(folds2_high) v(folds1_high) v(folds0_high)

* two folds at 8 nA
tran 200n 620u
wrdata fold_gray_low.txt v(folds2_low) v(folds1_low) v(folds0_low)

let vtrip = -1
let t_first_low = -1
let t_open_low = -1
meas tran vtrip find v(trip_slow) when v(trip_slow_out)=$&half rise=1
meas tran t_first_low when v(xcore_low.integrate1)=$&half fall=1
meas tran t_open_low when v(xcore_low.integrate2)=$&half fall=1
if vtrip < 0 or t_first_low < 0 or t_open_low < 0
  echo "error: the static trip or two folds at 8 nA were not found"
  quit 1
end

* at 2 mV/ms the crossing time is ill defined, so the delay is taken from the overshoot and the slope
let t_peak_a = t_open_low - 2u
let t_peak_b = t_open_low + 20n
let t_slope_a = t_open_low - 100u
let t_slope_b = t_open_low - 20u
meas tran vpeak_8n max v(xcore_low.plate2) from=$&t_peak_a to=$&t_peak_b
meas tran v_slope_a find v(xcore_low.plate2) at=$&t_slope_a
meas tran v_slope_b find v(xcore_low.plate2) at=$&t_slope_b
meas tran i_low avg i(vmeter_low) from=10u to=$&t_open_low
let slope_low = (v_slope_b - v_slope_a) / (t_slope_b - t_slope_a)
let delay_8n_ns = (vpeak_8n - vtrip) / slope_low * 1e9
let period_8n_us = (t_open_low - t_first_low) * 1e6
let i_low_na = i_low * 1e9
let loss_pct = 100 * ($peak_high - vtrip) / vtrip

echo "loss_pct = $&loss_pct"
echo "vtrip = $&vtrip"
echo "vpeak_8n = $&vpeak_8n"
echo "delay_8n_ns = $&delay_8n_ns"
echo "period_8n_us = $&period_8n_us"
echo "i_low_na = $&i_low_na"
.endc
.end
