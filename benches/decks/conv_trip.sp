regfold comparator trip at the threshold and on the residue ramp

Vsupply vdd 0 {vdd}
Ibias vdd ibias_pin 1u
Rbias_shunt vdd ibias_pin 1g
Xbias vdd 0 ibias_pin 0 vbn vbp vbota vbcmp vref bias

* fold threshold, sense side rising at 0.5 mV/us
* each comparator starts well away from its trip, so its latch has a defined state
Vfold_p fold_p_src 0 pwl(0 0.45 1u 0.45 2u 0.494 26u 0.506)
Rfold_p fold_p_src fold_p 20k
Cfold_p fold_p 0 20f
Vfold_m fold_m_src 0 0.5
Rfold_m fold_m_src fold_m 1k
Xfold vdd 0 fold_p fold_m vbcmp fold_out comparator
Xfold_load fold_out vdd 0 0 vdd vdd fold_load sky130_fd_sc_hd__and2_1

* residue, ramp side falling at the bench's 2 mV/us past a held residue
Vres_p res_p_src 0 0.25
Rres_p res_p_src res_p 20k
Cres_p res_p 0 20f
Vres_m res_m_src 0 pwl(0 0.35 1u 0.35 2u 0.262 14u 0.238)
Rres_m res_m_src res_m 1k
Xres vdd 0 res_p res_m vbcmp res_out comparator
Xres_load res_out vdd 0 0 vdd vdd res_load sky130_fd_sc_hd__and2_1

* the same integration as the fold decks, so the trips compare with them
.options method=gear

.control
set num_threads=1
save v(fold_p) v(fold_out) v(res_m) v(res_p) v(res_out)
tran 10n 26u
meas tran fold_edge when v(fold_out)={half} rise=1
meas tran vtrip find v(fold_p) at=$&fold_edge
meas tran res_edge when v(res_out)={half} rise=1
meas tran ramp_at_edge find v(res_m) at=$&res_edge
meas tran held find v(res_p) at=$&res_edge
let residue_offset_mv = (held - ramp_at_edge) * 1e3
echo "vtrip = $&vtrip"
echo "residue_offset_mv = $&residue_offset_mv"
.endc
.end
