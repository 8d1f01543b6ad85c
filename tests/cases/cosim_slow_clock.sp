sequencer clock through the logic bridges with slow edges

* 200 ns edges put several time points inside the bridge's threshold band at every clock edge
.param period = 3.90625u
Vclock clock 0 pulse(0 1.8 1u 200n 200n {period/2 - 200n} {period})
Vreset reset 0 pwl(0 0 {1u + 2.5*period} 0 {1u + 2.5*period + 200n} 1.8)
Vlow low 0 0

.model to_logic adc_bridge in_low=0.72 in_high=1.08 rise_delay=1e-10 fall_delay=1e-10
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=2e-9 t_fall=2e-9
.model sequencer d_cosim simulation="ivlng" sim_args=["{logic}"]
Abridge_in [clock reset low low low low low] [d_clock d_reset d_folds2 d_folds1 d_folds0 d_comp d_wide] to_logic
Alogic [d_clock d_reset d_folds2 d_folds1 d_folds0 d_comp d_wide] [d_integrate d_clear d_wide_out d_ready d_over d_under d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sequencer
Abridge_out [d_integrate d_clear] [integrate clear] to_analog
Rintegrate integrate 0 1meg
Rclear clear 0 1meg

.control
set num_threads=1
let integrate_rise = -1
let integrate_fall = -1
tran 20n 1.1m 0 20n
meas tran integrate_rise when v(integrate)=0.9 rise=1
meas tran integrate_fall when v(integrate)=0.9 fall=1
let integrate_cycles = (integrate_fall - integrate_rise) / 3.90625u
echo "integrate_cycles = $&integrate_cycles"
.endc
.end
