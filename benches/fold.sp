regfold fold loss of the drawn core at 8 nA and 136 nA
.include $ROOT/benches/step_probe.spice
.param half = {vdd/2}
.csparam half = {half}
.param clear_end = 2u
.param high_end = 70u
* trapezoidal ringing flipped counter flops at some folds, gear does not
.options method=gear reltol=1e-4

Vsupply vdd 0 {vdd}

* bench reference, the diode unit of the bias interface
Icmp vbcmp 0 1u
Xcmp vbcmp vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vramp ramp_src 0 0.5
Rramp_low ramp_src vramp_low 1k
Rramp_high ramp_src vramp_high 1k

* X driven by kit pfet mirrors, current read in the meters
* the output device has the junction of the injection device that drives X in the channel
* 8 nA for the first fold, 4 nA for the second from 300 us, after the first fold at every corner
Iset_low set_low 0 pwl(0 8n 300u 8n 300.01u 4n)
Xset_low set_low set_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_low drain_low set_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeter_low drain_low x_low 0
Iset_high set_high 0 136n
Xset_high set_high set_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource_high drain_high set_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeter_high drain_high x_high 0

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

* slow channel, whose two slow ramps give the comparator's static trip
Xcore_low vdd 0 x_low vramp_low vbcmp integrate_low clear comp_low folds2_low folds1_low folds0_low core
Cfolds2_low folds2_low 0 5f
Cfolds1_low folds1_low 0 5f
Cfolds0_low folds0_low 0 5f
Ccomp_low comp_low 0 5f
Xprobe_low xcore_low.sense vramp_low step_probe

* channel at 136 nA
Xcore_high vdd 0 x_high vramp_high vbcmp integrate_high clear comp_high folds2_high folds1_high folds0_high core
Cfolds2_high folds2_high 0 5f
Cfolds1_high folds1_high 0 5f
Cfolds0_high folds0_high 0 5f
Ccomp_high comp_high 0 5f
Xprobe_high xcore_high.sense vramp_high step_probe

.control
set num_threads=1
save v(xcore_low.plate1) v(xcore_low.plate2)
save v(xcore_low.integrate1) v(xcore_low.integrate2)
save v(xcore_high.plate1) v(xcore_high.plate2)
save v(xcore_high.integrate1) v(xcore_high.integrate2)
save i(vmeter_low) i(vmeter_high)
save v(folds2_low) v(folds1_low) v(folds0_low) v(folds2_high) v(folds1_high) v(folds0_high)

* sentinels, so that a failed measurement cannot pass an old value
let vtrip = -1
let t_first_low = -1
let t_open_low = -1
let t_first_high = -1
let t_open_high = -1
let t_cross_high = -1
let t_close_high = -1

* a fold at 8 nA, then one at 4 nA
tran 200n 880u
wrdata fold_gray_low.txt v(folds2_low) v(folds1_low) v(folds0_low)
meas tran t_first_low when v(xcore_low.integrate1)=$&half fall=1
meas tran t_open_low when v(xcore_low.integrate2)=$&half fall=1
if t_first_low < 0 or t_open_low < 0 or t_first_low > 300u or t_open_low < 300u
  echo "error: a fold at 8 nA and one at 4 nA were not found"
  quit 1
end

* The delay at 2 mV/us still lifts the peak by some 60 uV, so the static trip is taken from the peaks
* at 2 and 1 mV/us, straight back to no slope. That holds where the delay is the same at both slopes,
* and the longer delay of the slower ramp leaves a few microvolts.
let v_8n = -1
let v_4n = -1
let t_peak_a = t_first_low - 2u
let t_peak_b = t_first_low + 20n
meas tran v_8n max v(xcore_low.plate1) from=$&t_peak_a to=$&t_peak_b
let t_peak_a = t_open_low - 2u
let t_peak_b = t_open_low + 20n
meas tran v_4n max v(xcore_low.plate2) from=$&t_peak_a to=$&t_peak_b
if v_8n < 0 or v_4n < 0
  echo "error: the peaks at 8 nA and 4 nA were not found"
  quit 1
end
let vtrip = 2 * v_4n - v_8n
meas tran i_low avg i(vmeter_low) from=10u to=$&t_first_low
let i_low_na = i_low * 1e9
let peak_8n_mv = 1000 * (v_8n - vtrip)
set trip = $&vtrip
echo "vtrip = $&vtrip"
echo "peak_8n_mv = $&peak_8n_mv"
echo "i_low_na = $&i_low_na"

* three folds at 136 nA
tran 100n 66u
wrdata fold_gray_high.txt v(folds2_high) v(folds1_high) v(folds0_high)
meas tran t_first_high when v(xcore_high.integrate1)=$&half fall=1
meas tran t_open_high when v(xcore_high.integrate1)=$&half fall=2
meas tran t_close_high when v(xcore_high.integrate2)=$&half rise=2

* the reset edge kicks the plate back over the threshold, so the crossing is sought only just before the opening
let t_search = t_open_high - 1u
meas tran t_cross_high when v(xcore_high.plate1)=$trip rise=1 td=$&t_search
if t_first_high < 0 or t_open_high < 0 or t_cross_high < 0 or t_close_high < 0
  echo "error: the third fold at 136 nA was not found"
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
let loss_pct = 100 * (vpeak_136n - $trip) / $trip

echo "vpeak_136n = $&vpeak_136n"
echo "delay_136n_ns = $&delay_136n_ns"
echo "period_136n_us = $&period_136n_us"
echo "vstart_mv = $&vstart_mv"
echo "cap_pf = $&cap_pf"
echo "i_high_na = $&i_high_na"
echo "loss_pct = $&loss_pct"
.endc
.end
