regfold fold delay of the core's schematic against the integrator current
.include $ROOT/benches/step_probe.spice
.param half = {vdd/2}
.csparam half = {half}
.param clear_end = 2u
* trapezoidal ringing flipped counter flops at some folds, gear does not
.options method=gear reltol=1e-4

Vsupply vdd 0 {vdd}

* bench reference, the diode unit of the bias interface
Icmp vbcmp 0 1u
Xcmp vbcmp vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vramp ramp_src 0 0.5

Vclear clear_src 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end + 2n} 0)
Rclear clear_src clear_in 1k
Xclear_a clear_in 0 0 vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xclear_b clear_n 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2

* one channel a current: a kit pfet mirror with the injection device's junction drives X, and
* integration stops after the first fold so that the faster channels cost no more folds
.subckt delay_channel vdd vbcmp ramp_src clear current_set=8n stop=330u
Iset set 0 {current_set}
Xset set set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsource drain set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeter drain x 0
Rramp ramp_src vramp 1k
Vintegrate integrate_src 0 pwl(0 {vdd} {stop} {vdd} {stop + 2n} 0)
Rintegrate integrate_src integrate_in 1k
Xintegrate_a integrate_in 0 0 vdd vdd integrate_n sky130_fd_sc_hd__inv_1
Xintegrate_b integrate_n 0 0 vdd vdd integrate sky130_fd_sc_hd__inv_2
Xintegrator vdd 0 x sense comp integrate clear folds2 folds1 folds0 plate1 plate2 integrate1 integrate2 integrator
Xcomparator vdd 0 sense vramp vbcmp comp comparator
Xwires 0 sense vramp xcomparator.tail xcomparator.pre_a xcomparator.pre_b xcomparator.hyst
+ xcomparator.tail2 xcomparator.amp_a xcomparator.amp_b xcomparator.mid_a xcomparator.mid_b
+ xcomparator.latch_a xcomparator.latch_b xcomparator.mirror xcomparator.drive xcomparator.outb comp
+ comparator_wires
Cfolds2 folds2 0 5f
Cfolds1 folds1 0 5f
Cfolds0 folds0 0 5f
Xprobe sense vramp step_probe
.ends delay_channel

Xlow vdd vbcmp ramp_src clear delay_channel current_set=8n stop=330u
Xmid vdd vbcmp ramp_src clear delay_channel current_set=40n stop=70u
Xhigh vdd vbcmp ramp_src clear delay_channel current_set=136n stop=22u

* static trip: the same comparator and wiring, its plate through a sense switch rising at 0.2 mV/us,
* where a delay of 100 ns moves the trip by 20 uV, over +-30 mV for a comparator with a large offset
Vplate plate_src 0 pwl(0 0.470 5u 0.470 305u 0.530)
Rplate plate_src plate 1k
Cplate plate 0 4p
Xsense_n plate vdd sense 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense_p plate 0 sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Rramp_static ramp_src vramp_static 1k
Xstatic vdd 0 sense vramp_static vbcmp comp_static comparator
Xstatic_wires 0 sense vramp_static xstatic.tail xstatic.pre_a xstatic.pre_b xstatic.hyst xstatic.tail2
+ xstatic.amp_a xstatic.amp_b xstatic.mid_a xstatic.mid_b xstatic.latch_a xstatic.latch_b
+ xstatic.mirror xstatic.drive xstatic.outb comp_static comparator_wires
Xstatic_gate comp_static vdd 0 0 vdd vdd static_gate sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(xlow.plate1) v(xmid.plate1) v(xhigh.plate1) v(xlow.integrate1) v(xmid.integrate1)
save v(xhigh.integrate1) v(plate) v(comp_static) i(v.xlow.vmeter) i(v.xmid.vmeter) i(v.xhigh.vmeter)

tran 100n 310u

* sentinels, so that a failed measurement cannot pass an old value
let trip_time = -1
meas tran trip_time when v(comp_static)=$&half rise=1
if trip_time < 0
  echo "error: the static comparator did not trip"
  quit 1
end
meas tran vtrip find v(plate) at=$&trip_time
echo "vtrip = $&vtrip"

* first fold of each channel: peak as its integrate switch opens, slope just before the crossing
foreach channel low mid high
  let t_open = -1
  let t_cross = -1
  meas tran t_open when v(x{$channel}.integrate1)=$&half fall=1
  if t_open < 0
    echo "error: the first fold of the $channel channel was not found"
    quit 1
  end
  let t_search = t_open - 2u
  meas tran t_cross when v(x{$channel}.plate1)=$&vtrip rise=1 td=$&t_search
  if t_cross < 0 | t_cross > t_open
    echo "error: the $channel channel's plate does not cross the static trip before its fold"
    quit 1
  end
  let t_peak_a = t_open - 200n
  let t_peak_b = t_open + 20n
  let t_slope_a = t_cross - 1.5u
  let t_slope_b = t_cross - 0.5u
  meas tran vpeak max v(x{$channel}.plate1) from=$&t_peak_a to=$&t_peak_b
  meas tran v_slope_a find v(x{$channel}.plate1) at=$&t_slope_a
  meas tran v_slope_b find v(x{$channel}.plate1) at=$&t_slope_b
  meas tran injected avg i(v.x{$channel}.vmeter) from=5u to=$&t_cross
  let slope = (v_slope_b - v_slope_a) / 1u
  if slope <= 0 | vpeak < vtrip
    echo "error: the $channel channel's ramp or peak is not above its trip"
    quit 1
  end
  let delay_ns = (vpeak - vtrip) / slope * 1e9
  let current_na = injected * 1e9
  set delay_name = "delay_{$channel}_ns"
  set current_name = "current_{$channel}_na"
  set peak_name = "vpeak_{$channel}"
  let {$delay_name} = delay_ns
  let {$current_name} = current_na
  let {$peak_name} = vpeak
  print {$delay_name} {$current_name} {$peak_name}
end
.endc
.end
