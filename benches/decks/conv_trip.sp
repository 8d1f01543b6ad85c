regfold comparator trip at the threshold and on the residue ramp at several residue levels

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

* residues held through the sense path, ramp side falling at the bench's 2 mV/us past each
Vres05_m res05_m_src 0 pwl(0 0.150 1u 0.150 2u 0.080 32u 0.020)
Rres05_m res05_m_src res05_m 1k
Vres05_p res05_p_src 0 0.05
Rres05_p res05_p_src res05_p 20k
Cres05_p res05_p 0 20f
Xres05 vdd 0 res05_p res05_m vbcmp res05_out comparator
Xres05_load res05_out vdd 0 0 vdd vdd res05_load sky130_fd_sc_hd__and2_1
Vres15_m res15_m_src 0 pwl(0 0.250 1u 0.250 2u 0.180 32u 0.120)
Rres15_m res15_m_src res15_m 1k
Vres15_p res15_p_src 0 0.15
Rres15_p res15_p_src res15_p 20k
Cres15_p res15_p 0 20f
Xres15 vdd 0 res15_p res15_m vbcmp res15_out comparator
Xres15_load res15_out vdd 0 0 vdd vdd res15_load sky130_fd_sc_hd__and2_1
Vres25_m res25_m_src 0 pwl(0 0.350 1u 0.350 2u 0.280 32u 0.220)
Rres25_m res25_m_src res25_m 1k
Vres25_p res25_p_src 0 0.25
Rres25_p res25_p_src res25_p 20k
Cres25_p res25_p 0 20f
Xres25 vdd 0 res25_p res25_m vbcmp res25_out comparator
Xres25_load res25_out vdd 0 0 vdd vdd res25_load sky130_fd_sc_hd__and2_1
Vres35_m res35_m_src 0 pwl(0 0.450 1u 0.450 2u 0.380 32u 0.320)
Rres35_m res35_m_src res35_m 1k
Vres35_p res35_p_src 0 0.35
Rres35_p res35_p_src res35_p 20k
Cres35_p res35_p 0 20f
Xres35 vdd 0 res35_p res35_m vbcmp res35_out comparator
Xres35_load res35_out vdd 0 0 vdd vdd res35_load sky130_fd_sc_hd__and2_1
Vres45_m res45_m_src 0 pwl(0 0.550 1u 0.550 2u 0.480 32u 0.420)
Rres45_m res45_m_src res45_m 1k
Vres45_p res45_p_src 0 0.45
Rres45_p res45_p_src res45_p 20k
Cres45_p res45_p 0 20f
Xres45 vdd 0 res45_p res45_m vbcmp res45_out comparator
Xres45_load res45_out vdd 0 0 vdd vdd res45_load sky130_fd_sc_hd__and2_1

* the same integration as the fold decks, so the trips compare with them
.options method=gear

.control
set num_threads=1
save v(fold_p) v(fold_out) v(res05_m) v(res05_p) v(res05_out) v(res15_m) v(res15_p) v(res15_out) v(res25_m) v(res25_p) v(res25_out) v(res35_m) v(res35_p) v(res35_out) v(res45_m) v(res45_p) v(res45_out)
tran 10n 32u
let fold_edge = -1
meas tran fold_edge when v(fold_out)={half} rise=1
if fold_edge < 0
  echo "error: the fold comparator did not rise"
  quit 1
end
meas tran vtrip find v(fold_p) at=$&fold_edge
echo "vtrip = $&vtrip"

let res05_edge = -1
meas tran res05_edge when v(res05_out)={half} rise=1
if res05_edge < 0
  echo "error: the comparator at the 0.05 V residue did not rise"
  quit 1
end
meas tran ramp05 find v(res05_m) at=$&res05_edge
meas tran held05 find v(res05_p) at=$&res05_edge
let residue_offset_05_mv = (held05 - ramp05) * 1e3
echo "residue_offset_05_mv = $&residue_offset_05_mv"
let res15_edge = -1
meas tran res15_edge when v(res15_out)={half} rise=1
if res15_edge < 0
  echo "error: the comparator at the 0.15 V residue did not rise"
  quit 1
end
meas tran ramp15 find v(res15_m) at=$&res15_edge
meas tran held15 find v(res15_p) at=$&res15_edge
let residue_offset_15_mv = (held15 - ramp15) * 1e3
echo "residue_offset_15_mv = $&residue_offset_15_mv"
let res25_edge = -1
meas tran res25_edge when v(res25_out)={half} rise=1
if res25_edge < 0
  echo "error: the comparator at the 0.25 V residue did not rise"
  quit 1
end
meas tran ramp25 find v(res25_m) at=$&res25_edge
meas tran held25 find v(res25_p) at=$&res25_edge
let residue_offset_25_mv = (held25 - ramp25) * 1e3
echo "residue_offset_25_mv = $&residue_offset_25_mv"
let res35_edge = -1
meas tran res35_edge when v(res35_out)={half} rise=1
if res35_edge < 0
  echo "error: the comparator at the 0.35 V residue did not rise"
  quit 1
end
meas tran ramp35 find v(res35_m) at=$&res35_edge
meas tran held35 find v(res35_p) at=$&res35_edge
let residue_offset_35_mv = (held35 - ramp35) * 1e3
echo "residue_offset_35_mv = $&residue_offset_35_mv"
let res45_edge = -1
meas tran res45_edge when v(res45_out)={half} rise=1
if res45_edge < 0
  echo "error: the comparator at the 0.45 V residue did not rise"
  quit 1
end
meas tran ramp45 find v(res45_m) at=$&res45_edge
meas tran held45 find v(res45_p) at=$&res45_edge
let residue_offset_45_mv = (held45 - ramp45) * 1e3
echo "residue_offset_45_mv = $&residue_offset_45_mv"
.endc
.end
