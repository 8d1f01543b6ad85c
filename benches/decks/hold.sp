regfold hold leakage of a charged integration capacitor in the core
.param half = {vdd/2}
.csparam half = {half}
.options method=gear

Vsupply vdd 0 {vdd}

* bench references
Icmp vbcmp 0 1u
Xcmp vbcmp vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vramp ramp_src 0 0.6
Rramp ramp_src vramp 1k

* charging source, a kit pfet mirror whose drain stands for the injection device on X
* the 30 MOhm pull-up turns the mirror fully off once its set current stops
Iset set 0 pwl(0 160n 16u 160n 16.01u 0)
Rset_off vdd set 30meg
Xset set set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource drain set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter drain x 0

* charge C1 until 16 us, hold until 240 us, then integrate with no current
Vintegrate integrate_src 0 pwl(0 {vdd} 16u {vdd} 16.002u 0 240u 0 240.002u {vdd})
Vclear clear_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rintegrate integrate_src integrate_in 1k
Rclear clear_src clear_in 1k
Xintegrate_a integrate_in 0 0 vdd vdd integrate_n sky130_fd_sc_hd__inv_1
Xintegrate_b integrate_n 0 0 vdd vdd integrate sky130_fd_sc_hd__inv_2
Xclear_a clear_in 0 0 vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2

Xcore vdd 0 x vramp vbcmp integrate clear comp folds2 folds1 folds0 core
Cfolds2 folds2 0 5f
Cfolds1 folds1 0 5f
Cfolds0 folds0 0 5f
Ccomp comp 0 5f

.control
set num_threads=1
save v(xcore.plate1) v(x) v(folds0) i(vmeter)
tran 10n 360u 0 200n

let v_charge_a = -1
let v_charge_b = -1
let v_hold_a = -1
let v_hold_b = -1
let v_run_a = -1
let v_run_b = -1
let i_charge = 0
let folds0_end = 2
meas tran v_charge_a find v(xcore.plate1) at=5u
meas tran v_charge_b find v(xcore.plate1) at=13u
meas tran i_charge avg i(vmeter) from=5u to=13u
meas tran v_hold_a find v(xcore.plate1) at=36u
meas tran v_hold_b find v(xcore.plate1) at=236u
meas tran v_run_a find v(xcore.plate1) at=260u
meas tran v_run_b find v(xcore.plate1) at=360u
meas tran folds0_end find v(folds0) at=360u

if v_charge_b - v_charge_a < 0.1 or v_hold_b < 0.1 or v_run_b < 0.1 or folds0_end > $&half
  echo "error: C1 was not charged and held as intended"
  quit 1
end

* capacitance from the charging slope, then current out of the plate from each slope
let cap_pf = i_charge * 8u / (v_charge_b - v_charge_a) * 1e12
let leak_pa = cap_pf * (v_hold_a - v_hold_b) / 200u
let leak_run_pa = cap_pf * (v_run_a - v_run_b) / 100u
let leak_x_pa = leak_run_pa - leak_pa
let vhold = v_hold_a

echo "vhold = $&vhold"
echo "cap_pf = $&cap_pf"
echo "leak_pa = $&leak_pa"
echo "leak_x_pa = $&leak_x_pa"
.endc
.end
