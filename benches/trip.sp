regfold comparator trip against the residue level
.param half = {vdd/2}
.csparam half = {half}
* the same integration as the fold decks, so the trips compare with them
.options method=gear

Vsupply vdd 0 {vdd}

* bias reference, one unit diode at 1 uA
Iref vbcmp 0 1u
Xref vbcmp vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* One comparator visits every residue level in turn, so that a mismatch sample shows the level
* dependence of one comparator and not the offsets between copies. In each 34 us segment the plate
* takes its level through the hold switch with VRAMP 100 mV above, so OUT starts low. The hold switch
* opens, and VRAMP steps to 30 mV above the level and falls at 2 mV/us to 30 mV below it, below ground
* at the lowest level so that a sample with a large offset still trips. The last segment ramps the
* plate up and down across the 0.5 V threshold at 1 mV/us.
Vlevel level_src 0 pwl(0u 0.020 34u 0.020 35u 0.100 68u 0.100 69u 0.250 102u 0.250 103u 0.400
+ 136u 0.400 137u 0.480 170u 0.480 171u 0.470 172u 0.470 232u 0.530 292u 0.470)
Vhold hold 0 pwl(0u {vdd} 3u {vdd} 3.01u 0 34u 0 34.01u {vdd} 37u {vdd} 37.01u 0 68u 0 68.01u {vdd}
+ 71u {vdd} 71.01u 0 102u 0 102.01u {vdd} 105u {vdd} 105.01u 0 136u 0 136.01u {vdd} 139u {vdd}
+ 139.01u 0 170u 0 170.01u {vdd})
Vhold_n hold_n 0 pwl(0u 0 3u 0 3.01u {vdd} 34u {vdd} 34.01u 0 37u 0 37.01u {vdd} 68u {vdd} 68.01u 0
+ 71u 0 71.01u {vdd} 102u {vdd} 102.01u 0 105u 0 105.01u {vdd} 136u {vdd} 136.01u 0 139u 0
+ 139.01u {vdd} 170u {vdd} 170.01u 0)
Vramp ramp_src 0 pwl(0u 0.120 3u 0.120 4u 0.050 34u -0.010 35u 0.200 37u 0.200 38u 0.130 68u 0.070
+ 69u 0.350 71u 0.350 72u 0.280 102u 0.220 103u 0.500 105u 0.500 106u 0.430 136u 0.370 137u 0.580
+ 139u 0.580 140u 0.510 170u 0.450 171u 0.500)

* residue source: hold switch, 4 pF plate and the core's sense switch with its wiring
Rlevel level_src level 1k
Xhold_n level hold plate 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_p level hold_n plate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xplate plate 0 sky130_fd_pr__cap_mim_m3_1 w=44.42 l=44.42
Xsense_n plate vdd sense 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense_p plate 0 sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VRAMP through 1 kOhm
Rramp ramp_src inm 1k

* comparator with the core's load, one and2_1 input, and the wiring of the drawn core
Xdut vdd 0 sense inm vbcmp out comparator
Xdut_wires 0 sense inm xdut.tail xdut.pre_a xdut.pre_b xdut.hyst xdut.tail2 xdut.amp_a xdut.amp_b xdut.mid_a xdut.mid_b xdut.latch_a xdut.latch_b xdut.mirror xdut.drive xdut.outb out comparator_wires
Xgate out vdd 0 0 vdd vdd gate sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(plate) v(inm) v(out)

tran 10n 292u 0 10n

* residue trips, held plate minus VRAMP as OUT rises
let spread_high = -1e6
let spread_low = 1e6
let start = 0
foreach name 0p02 0p10 0p25 0p40 0p48
  let t_open = start + 3.5u
  let t_end = start + 33.9u
  let out_start = -1
  let out_end = -1
  let edge = -1
  let last_edge = -1
  meas tran out_start find v(out) at=$&t_open
  meas tran out_end find v(out) at=$&t_end
  meas tran edge when v(out)=$&half rise=1 from=$&t_open to=$&t_end
  meas tran last_edge when v(out)=$&half rise=last from=$&t_open to=$&t_end
  if out_start < -0.5 or out_start > half
    echo "error: OUT did not start low before the residue ramp at $name"
    quit 1
  end
  if edge < 0
    echo "error: OUT did not rise on the residue ramp at $name"
    quit 1
  end
  if last_edge > edge or out_end < half
    echo "error: OUT rose more than once or fell back on the residue ramp at $name"
    quit 1
  end
  meas tran held find v(plate) at=$&edge
  meas tran ramp find v(inm) at=$&edge
  let trip = 1000 * (held - ramp)
  set figure = "trip_{$name}_mv"
  let {$figure} = trip
  print {$figure}
  if trip > spread_high
    let spread_high = trip
  end
  if trip < spread_low
    let spread_low = trip
  end
  let start = start + 34u
end
let spread_mv = spread_high - spread_low
echo "spread_mv = $&spread_mv"

* fold trip and hysteresis at the threshold, plate rising then falling
let fold_start = -1
let rise = -1
let fall = -1
let last_rise = -1
let last_fall = -1
meas tran fold_start find v(out) at=172u
meas tran rise when v(out)=$&half rise=1 from=172u to=232u
meas tran fall when v(out)=$&half fall=1 from=232u to=292u
meas tran last_rise when v(out)=$&half rise=last from=172u to=232u
meas tran last_fall when v(out)=$&half fall=last from=232u to=292u
if fold_start < -0.5 or fold_start > half
  echo "error: OUT did not start low before the fold ramp"
  quit 1
end
if rise < 0 or fall < 0
  echo "error: OUT did not rise and fall on the fold ramp"
  quit 1
end
if last_rise > rise or last_fall > fall
  echo "error: OUT switched more than once on the fold ramp"
  quit 1
end
meas tran plate_rise find v(plate) at=$&rise
meas tran plate_fall find v(plate) at=$&fall
meas tran ramp_rise find v(inm) at=$&rise
meas tran ramp_fall find v(inm) at=$&fall
let trip_fold_mv = 1000 * (plate_rise - ramp_rise)
let hyst_mv = trip_fold_mv - 1000 * (plate_fall - ramp_fall)
echo "trip_fold_mv = $&trip_fold_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
