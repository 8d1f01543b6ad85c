regfold whole channel, one conversion frame
.include $ROOT/spice/regfold.spice
.include $ROOT/benches/step_probe.spice
.param vin = {vin}
.param period = 3.90625u
.param ramp_start = {1u + 266*period}
.param ramp_end = {1u + 330*period}
.param frame_end = {1u + 342*period}
.param vcm = {vdd/2 + vcm_offset}

* supply and bench references
Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g

* sensor through its source impedance
Vcm cm 0 {vcm}
Vdiff_p inp_src cm {vin/2}
Vdiff_n inn_src cm {-vin/2}
Rsource_p inp_src inp 10k
Rsource_n inn_src inn 10k

* bench ramp: threshold during integration, falls over cycles 264 to 327, back to 0.5 V every frame
Vramp ramp_src 0 pulse(0.5 0 {ramp_start} {ramp_end - ramp_start} 100n {frame_end - ramp_end} {340*period})
Rramp ramp_src vramp 1k

* bench clock and reset
Vclock clock 0 pulse(0 {vdd} 1u 1n 1n {period/2 - 1n} {period})
Vreset reset 0 pwl(0 0 {1u + 2.5*period} 0 {1u + 2.5*period + 1n} {vdd})
Vwide wide_request 0 {wide_source}

* channel
Xchannel vdd 0 inp inn ibias_pin vramp wide_in integrate_in clear_in folds2 folds1 folds0 comp
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in regfold

* logic loads on the channel outputs
Cload2 folds2 0 5f
Cload1 folds1 0 5f
Cload0 folds0 0 5f
Cloadc comp 0 5f
Xprobe xchannel.xcore.sense vramp step_probe

* logic in Icarus through bridges with set delays
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-10 fall_delay=1e-10
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2e-9 t_fall=2e-9
.model sequencer d_cosim simulation="ivlng" sim_args=["{logic}"]
* the logic's input wiring, 20 kOhm and 50 fF on each input
Rlogic2 folds2 logic_folds2 20k
Rlogic1 folds1 logic_folds1 20k
Rlogic0 folds0 logic_folds0 20k
Rlogicc comp logic_comp 20k
Clogic2 logic_folds2 0 50f
Clogic1 logic_folds1 0 50f
Clogic0 logic_folds0 0 50f
Clogicc logic_comp 0 50f
Abridge_in [clock reset logic_folds2 logic_folds1 logic_folds0 logic_comp wide_request] [d_clock d_reset d_folds2 d_folds1 d_folds0 d_comp d_wide_request] to_logic
Alogic [d_clock d_reset d_folds2 d_folds1 d_folds0 d_comp d_wide_request]
+ [d_integrate d_clear d_wide d_ready d_over d_under d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sequencer
Abridge_out [d_integrate d_clear d_wide d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [integrate_drive clear_drive wide_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive]
+ to_analog
Rintegrate integrate_drive integrate_in 1k
Rclear clear_drive clear_in 1k
Rwide wide_drive wide_in 1k
Rtrim5 trim5_drive trim5_in 1k
Rtrim4 trim4_drive trim4_in 1k
Rtrim3 trim3_drive trim3_in 1k
Rtrim2 trim2_drive trim2_in 1k
Rtrim1 trim1_drive trim1_in 1k
Rtrim0 trim0_drive trim0_in 1k

* trapezoidal ringing flipped counter flops at some folds, gear does not
.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply) {probes}
tran 100n {stop}
wrdata frame_wave.txt {probes}
meas tran supply_current avg i(vsupply) from={t_edge0} to={t_frame_end}
meas tran c1_max max {plate1} from={t_edge0} to={t_frame_end}
meas tran c2_max max {plate2} from={t_edge0} to={t_frame_end}
let power_uw = -supply_current * {supply} * 1e6
let cap_swing_v = max(c1_max, c2_max)
echo "power_uw = $&power_uw"
echo "cap_swing_v = $&cap_swing_v"
.endc
.end
