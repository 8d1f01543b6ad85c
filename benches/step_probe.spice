* timestep guard for fold and residue decisions
* ngspice can step over the comparator's decision when the capacitor ramps slowly, which
* drops or doubles a gray count. This oscillator reads the comparator input against the
* ramp without loading it, and its edges are breakpoints: every 50 ns from 30 mV below
* the threshold, every 5 ns from 2.5 mV below to 5 mV above.
.subckt step_probe sense ramp
.model step_clock d_osc cntl_array=[-1 -0.031 -0.030 -0.003 -0.0025 0.005 0.0055 1]
+ freq_array=[1e4 1e4 1e7 1e7 1e8 1e8 1e4 1e4]
Aclock %vd(sense ramp) tick step_clock
.model step_bridge dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10
Abridge [tick] [tick_node] step_bridge
Rdummy tick_node 0 1meg
.ends step_probe

