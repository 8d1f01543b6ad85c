regfold analog blocks alone, one frame with the sequencer's phases from bench sources
.include $ROOT/spice/regfold.spice
.include $ROOT/benches/step_probe.spice
.param vin = {vin}
.param period = 3.90625u
.param integrate_start = {1u + 6*period}
.param integrate_end = {1u + 262*period}
.param clear_end = {1u + 6*period}
.param ramp_start = {1u + 266*period}
.param ramp_end = {1u + 330*period}
.param frame_end = {1u + 342*period}
.param vcm = {vdd/2 + vcm_offset}

Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g

Vcm cm 0 {vcm}
Vdiff_p inp_src cm {vin/2}
Vdiff_n inn_src cm {-vin/2}
Rsource_p inp_src inp 10k
Rsource_n inn_src inn 10k

Vramp ramp_src 0 pwl(0 0.5 {ramp_start} 0.5 {ramp_end} 0 {frame_end} 0)
Rramp ramp_src vramp 1k

* the sequencer's registered phases, edges as its output bridges give them
Vintegrate integrate_drive 0 pwl(0 0 {integrate_start} 0 {integrate_start + 2n} {vdd} {integrate_end} {vdd} {integrate_end + 2n} 0)
Vclear clear_drive 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end + 2n} 0)
Vwide wide_drive 0 0
Rintegrate integrate_drive integrate_in 1k
Rclear clear_drive clear_in 1k
Rwide wide_drive wide_in 1k

* trim code 0 from a bench source, each input through 1k
Vtrim trim_drive 0 0
Rtrim5 trim_drive trim5_in 1k
Rtrim4 trim_drive trim4_in 1k
Rtrim3 trim_drive trim3_in 1k
Rtrim2 trim_drive trim2_in 1k
Rtrim1 trim_drive trim1_in 1k
Rtrim0 trim_drive trim0_in 1k

Xchannel vdd 0 inp inn ibias_pin vramp wide_in integrate_in clear_in folds2 folds1 folds0 comp
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in regfold

* the logic's input network on the channel outputs
Rlogic2 folds2 logic_folds2 20k
Rlogic1 folds1 logic_folds1 20k
Rlogic0 folds0 logic_folds0 20k
Rlogicc comp logic_comp 20k
Clogic2 logic_folds2 0 55f
Clogic1 logic_folds1 0 55f
Clogic0 logic_folds0 0 55f
Clogicc logic_comp 0 55f
Xprobe xchannel.xcore.sense vramp step_probe

{options}

.control
set num_threads=1
save {probes}
tran 100n {stop}
wrdata frame_analog.txt {probes}
.endc
.end
